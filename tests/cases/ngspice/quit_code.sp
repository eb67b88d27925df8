Clean run that quits with exit code 3
V1 a 0 1
R1 a 0 1k

.control
tran 10p 1n 0 10p
echo "points = 1"
quit 3
.endc
.end
