deck that prints one figure
v1 a 0 1
r1 a 0 1k
.control
op
let attenuation = v(a) * 0.98
echo "attenuation = $&attenuation"
.endc
.end
