Crossing measure that fails at its last index
V1 a 0 pwl(0 0 1n 1)
R1 a b 1k
C1 b 0 1p

.control
tran 10p 2n 0 10p
let points = length(time)
echo "points = $&points"

* The node never reaches 1 V, so the measure at k = 2 fails and keeps m of k = 1
let k = 0
while k < 3
  let level = 0.2 + k * 0.4
  meas tran m when v(b)=$&level
  echo "level_$&k = $&m"
  let k = k + 1
end
.endc
.end
