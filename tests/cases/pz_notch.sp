pole-zero search of a notch that runs out of trials
v1 in 0 dc 0 ac 1
r1 in a 1k
c1 a out 1u
l1 a out 10m
r2 out 0 1k
c2 out 0 100n
.control
pz in 0 out 0 vol pz
print all
.endc
.end
