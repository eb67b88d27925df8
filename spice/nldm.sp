Driver table row of ${title}
${header}
.include "${netlist}"
.options method=gear

* SUPPLIES
VPWR vpwr 0 ${vdd}
VGND vgnd 0 0

* INPUT EDGE, CELL AND LOAD
${source}
${instance}
Cload ${output} 0 ${first_load}

.control
set index = 0
set greatest = 0
foreach load ${loads}
alter cload = $$load

${edges}
let next = $$index + 1
set index = "$$&next"
end
echo "points = $$greatest"
.endc
.end
