Sink clock arcs of ${title}
${header}
.include "${netlist}"
.options method=gear

* SUPPLIES
VPWR vpwr 0 ${vdd}
VGND vgnd 0 0

* RELATED PIN EDGES
${sources}

* INSTANCES AND LOADS
${instances}

.control
${loads}
set reach = ${first_reach}
set least = ${first_least}
set row_reach = ${first_reach}
set row_least = ${first_least}
set greatest = 0

${rows}
echo "points = $$greatest"
.endc
.end
