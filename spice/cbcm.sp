CBCM sweep of ${title}
${header}
.include "${netlist}"
.options method=gear

* SUPPLIES
VPWR vpwr 0 ${vdd}
VGND vgnd 0 0

* SWEEP
${sweep}

* INSTANCES
${instances}

.control
tran ${step} ${stop} 0 ${max_step}
let points = length(time)
echo "points = $$&points"

* STATE CONFIRMATION
${confirm}

* CHARGE AT EACH WINDOW EDGE
${measures}
.endc
.end
