* resistive divider, 1 V across two equal resistors
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
set num_threads=1
op
echo "vmid = $&v(b)"
.endc
.end
