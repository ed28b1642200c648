* deck whose measure finds no crossing
V1 a 0 PWL(0 0 1u 1)
R1 a 0 1k
.control
set num_threads=1
tran 10n 1u
meas tran t_cross when v(a)=2
.endc
.end
