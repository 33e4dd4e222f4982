* stand-in yardstick, an RC low pass
.include "${header}"
vpulse in 0 pulse(0 1 0 1n 1n 5u 10u)
rlow in out 1k
clow out 0 1n
.control
set num_threads=1
tran 1n 400u 0 20n
let now = time[length(time) - 1]
echo "usage 1 at $$&now"
rusage accept rejected trantime traniter
.endc
.end
