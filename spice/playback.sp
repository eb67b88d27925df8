Playback of ${case}, written by OpenSTA as "${title}"
${includes}
.options method=gear

${stages}

${copies}

.control
tran ${step} ${stop} 0 ${max_step}
let points = length(time)
echo "points = $$&points"

${measures}
.endc
.end
