* deck with an unknown device model
V1 a 0 1
X1 a 0 nokit_resistor
.control
op
print v(a)
.endc
.end
