* Feed knee

let shift = vector(length(current))*5m
let slope = (current[10] - current[0])/shift[10]
let knee = current - current[0] - slope*shift + 0.01*current[0]
