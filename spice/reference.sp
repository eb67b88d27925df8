Clock net reference of ${case}
${header}
${includes}
.options method=gear

* SUPPLIES
VPWR vpwr 0 ${vdd}
VGND vgnd 0 0

${circuits}

.control
tran ${step} ${stop} 0 ${max_step}
let points = length(time)
echo "points = $$&points"

${measures}
.endc
.end
