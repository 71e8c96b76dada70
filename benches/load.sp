WOOSA output load at the corner

.include fixture.inc

vgnd vss 0 0
iload outp hp 300u
iother outn hn 300u

.control
set num_threads=1
op
let load_ohm = (v(hp) - v(outp)) / 300u
echo "load_ohm = $&load_ohm"
.endc

.end
