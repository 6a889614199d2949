* Feed knee

* The line of the feed's output conductance runs through the sweep's first
* point and its point at 50 mV.
let shift = vector(length(current))*knee_step
let line_index = floor(50m/knee_step + 0.5)
let slope = (current[line_index] - current[0])/shift[line_index]
let knee = current - current[0] - slope*shift + 0.01*current[0]
