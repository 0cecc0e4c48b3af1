cpu time of a short run
v1 a 0 dc 1
r1 a b 1k
c1 b 0 1n
.control
tran 1n 20u
shell sh CPU_TIME_SCRIPT
.endc
.end
