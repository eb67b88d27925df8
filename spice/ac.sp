Small-signal capacitance of ${title}
${header}
.include "${netlist}"
.options method=gear keepopinfo

* SUPPLIES
VPWR vpwr 0 ${vdd}
VGND vgnd 0 0

* COMMON SOURCE
* The staircase and the small-signal source are in series, since a source with both a
* DC value and a time function prints a note to stderr at every op, which splits lines.
${stair}
Vsweep sweep stair dc 0 ac 1

* INSTANCES
${instances}

.control
tran ${step} ${stop} 0 ${max_step}
let points = length(time)
echo "points = $$&points"

* STATE ON THE WAY UP AND DOWN
linearize ${vectors}
let level_index = 0
while level_index < ${levels}
  let up_at = level_index + 1
  let down_at = ${holds} - level_index
${stair_reads}
  let level_index = level_index + 1
end
destroy all

* CAPACITANCE AT EACH MIDPOINT
* The state is read from the operating point that ac itself solved, kept by keepopinfo.
let midpoint = 0
while midpoint < ${count}
  let level = ${first} + midpoint * ${spacing}
  alter vsweep dc = $$&level
  ac dec 1 ${frequency} ${check_frequency}
${ac_reads}
  setplot previous
  let applied = v(sweep)
  echo "level_$$&midpoint = $$&applied"
${op_reads}
  destroy all
  let midpoint = midpoint + 1
end
.endc
.end
