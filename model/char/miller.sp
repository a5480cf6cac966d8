THEDA model characterisation: the Miller capacitors of theda_out, as drawn or typed, at the corner
.include @HEADER@
@CAPACITORS@
Vmiller miller 0 dc 0 ac 1

.control
ac lin 1 1k 1k
let miller_cap = mag(i(vmiller))/(2*pi*1k)
echo "miller $&miller_cap" > miller.txt
.endc
.end
