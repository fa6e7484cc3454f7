deck whose measure reads a vector that the run never made
v1 a 0 1
r1 a 0 1k
.control
op
let attenuation = v(top) / v(a)
echo "attenuation = $&attenuation"
.endc
.end
