deck that stops with an error code, as a search outside its window does
v1 a 0 1
r1 a 0 1k
.control
op
echo "converter_offset: cmp was high over the whole window at 30 C"
quit 1
.endc
.end
