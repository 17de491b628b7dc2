deck with a bipolar transistor
V1 vcc 0 1.8
R1 vcc c 1k

Q1 c b 0 npn
.end
