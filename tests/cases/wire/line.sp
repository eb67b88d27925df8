Two-resistor line from a step and from a 10 ps ramp
* R1 100 ohm to C1 20 fF, then R2 300 ohm to C2 10 fF, one copy per input
.options method=gear

* STEP
Vstep s 0 pwl(0 0 1f 1)
R1s s s1 100
C1s s1 0 20f
R2s s1 s2 300
C2s s2 0 10f

* RAMP
Vramp r 0 pwl(0 0 10p 1)
R1r r r1 100
C1r r1 0 20f
R2r r1 r2 300
C2r r2 0 10f

.control
tran 10f 100p 0 10f
let points = length(time)
echo "points = $&points"
meas tran step_near when v(s1)=0.5 cross=1
meas tran step_far when v(s2)=0.5 cross=1
meas tran ramp_far when v(r2)=0.5 cross=1
.endc
.end
