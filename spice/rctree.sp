RC tree ramp response of ${case}
.options method=gear

${circuits}

.control
tran ${step} ${stop} 0 ${max_step}
let points = length(time)
echo "points = $$&points"

${measures}
.endc
.end
