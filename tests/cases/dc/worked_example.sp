worked example of modified nodal analysis
* 6 V at node 1, 2 ohm from 1 to 2, 3 ohm from 2 to ground, 1 A into node 2
v1 1 0 dc 6
r1 1 2 2
r2 2 0 3
i1 0 2 dc 1
.op
.end
