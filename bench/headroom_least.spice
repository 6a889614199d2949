* Least feed headroom

if candidate < $feed_min
  set feed_min = "$&candidate"
end
