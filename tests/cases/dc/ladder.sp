resistor ladder of eight sections
vin n0 0 dc 1.8
rs1 n0 n1 100
rp1 n1 0 10k
rs2 n1 n2 100
rp2 n2 0 10k
rs3 n2 n3 100
rp3 n3 0 10k
rs4 n3 n4 100
rp4 n4 0 10k
rs5 n4 n5 100
rp5 n5 0 10k
rs6 n5 n6 100
rp6 n6 0 10k
rs7 n6 n7 100
rp7 n7 0 10k
rs8 n7 n8 100
rp8 n8 0
+ 4.7k
.op
.end
