RC charge from a 1 V step, tau 1 ns
V1 a 0 1
R1 a b 1k
C1 b 0 1p ic=0

.control
tran 10p 4n 0 10p uic
let points = length(time)
echo "points = $&points"

* LEVEL AT EACH TAU
let k = 0
while k < 3
  let at = (k + 1) * 1n
  unlet m
  meas tran m find v(b) at=$&at
  echo "level_$&k = $&m"
  let k = k + 1
end
.endc
.end
