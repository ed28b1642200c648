* tsense_core 1 ms ramp at 50 degC, corner fast, EN and TRIM at 1.2 V from t = 0
.include "header.spice"
.include "tsense_core.spice"

vdd vdd 0 pwl 0 0 0.001 {vdd}
ven en 0 {vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
xcore vdd 0 en trim0 trim1 trim2 osc tsense_core
cload osc 0 10f

.control
set num_threads=1
option temp=50 method=gear reltol=1e-4 rshunt=1e12
tran 1e-09 0.001015 0 2e-08
wrdata wave.txt v(osc) i(vdd)
let points = length(time)
print points
.endc
.end
