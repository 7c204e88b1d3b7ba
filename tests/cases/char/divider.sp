* Resistor divider
V1 a 0 1.2
R1 a b 1k
R2 b 0 3k
.control
set num_threads=1
op
wrdata divider.txt v(b) v(a)
.endc
.end
