Output current of ${title}
${header}
.include "${netlist}"
.options method=gear

* SUPPLIES
VPWR vpwr 0 ${vdd}
VGND vgnd 0 0

* RISING OUTPUT, INPUT AT THE HIGH RAIL
Vrise_a rise_a 0 ${vdd}
Vrise_x rise_x 0 0
${rise_instance}

* FALLING OUTPUT, INPUT AT THE LOW RAIL
Vfall_a fall_a 0 0
Vfall_x fall_x 0 0
${fall_instance}

.control
dc vrise_x 0 ${vdd} ${step}
let points = length(v(rise_x))
echo "points = $$&points"
${rise_lines}
dc vfall_x 0 ${vdd} ${step}
${fall_lines}
.endc
.end
