* Each loop replica's nodes against its core's at the operating point. Before it, set replicas and
* cells (node paths, pairwise) and bench (the name its messages carry). It prints replica_mv, the
* largest difference in mV, and voids the run above 1 mV: a replica off its core's operating point
* measures another loop.
.control
let replica_mv = 0
set k = 0
foreach node $replicas
  let k = $k + 1
  set k = "$&k"
  set cell = $cells[$k]
  let dv = 1e3*abs(v({$node}) - v({$cell}))
  let replica_mv = (dv gt replica_mv)*dv + (dv le replica_mv)*replica_mv
end
print replica_mv
if replica_mv gt 1
  echo "$bench: a replica is off its core's operating point"
  let void = no_such_vector
end
.endc
