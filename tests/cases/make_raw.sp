Yansa rawfile test case: a resistive divider under a nested DC sweep
* Writes the rawfiles tests/test_rawfile.py reads, binary and ascii:
*   dc2_binary.raw, dc2_ascii.raw  V1 0..1 V in 0.25 V (inner), V2 0..0.2 V in 0.1 V (outer)
* Expected: v(out) = 0.75 v(in1) + 0.25 v(in2), v(xdiv.m) = 0.875 v(in1) + 0.125 v(in2).
* Regenerate from this folder: ngspice -b make_raw.sp
V1 in1 0 0
V2 in2 0 0
xdiv in1 in2 out divider

.subckt divider a b y
* a -- 500 -- m -- 500 -- y -- 3k -- b
R1 a m 500
R2 m y 500
R3 y b 3k
.ends

.control
set num_threads=1
dc V1 0 1.0001 0.25 V2 0 0.2001 0.1
write dc2_binary.raw v(in1) v(in2) v(out) v(xdiv.m)
set filetype=ascii
write dc2_ascii.raw v(in1) v(in2) v(out) v(xdiv.m)
.endc
.end
