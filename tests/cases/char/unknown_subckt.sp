* Divider with an unknown subcircuit
V1 a 0 1.2
R1 a b 1k
X2 b 0 wo_nosuch_1
.control
set num_threads=1
op
wrdata divider.txt v(b) v(a)
.endc
.end
