* ITAL run case: both points measure
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.control
echo "ital: loaded"
* point aaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaa
tran 10p 5n
meas tran d1 trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
echo "ital: point aaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaa cell_rise=$&d1 cell_fall=$&d1 rise_transition=$&d1 fall_transition=$&d1 charge_rise=-1e-15 charge_fall=1e-15 window=1e-9 tries=1"
* point bbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbb

echo "ital: point bbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbbb cell_rise=$&d1 cell_fall=$&d1 rise_transition=$&d1 fall_transition=$&d1 charge_rise=-1e-15 charge_fall=1e-15 window=1e-9 tries=2"
* Count the Newton iterations and time points of every transient
rusage traniter tranpoints accept rejected
echo "ital: deck end"
.endc
.end
