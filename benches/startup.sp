probe
x1 a b en vdd 0 tgate
vdd vdd 0 {vdd}
ven en 0 {vdd}
va a 0 0.6
rb b 0 1k
.control
op
print v(b)
echo "x = 1"
.endc
.end
