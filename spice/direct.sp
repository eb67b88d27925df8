Direct charge integral of ${title}
${header}
.include "${netlist}"
.options method=gear

* SUPPLIES
VPWR vpwr 0 ${vdd}
VGND vgnd 0 0

* RAMP
${sweep}

* INSTANCES
${instances}

.control
tran ${step} ${stop} 0 ${max_step}
let points = length(time)
echo "points = $$&points"

* STATE CONFIRMATION
${confirm}

* CHARGE OVER THE WINDOWS
${measures}
.endc
.end
