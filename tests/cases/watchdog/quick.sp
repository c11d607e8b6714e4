* Deck that ends at once, for the watchdog test
* point 0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef
r1 a 0 1k
v1 a 0 1
.control
echo "ital: loaded"
op
echo "ital: point 0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef cell_rise=1e-11 cell_fall=1e-11 rise_transition=2e-11 fall_transition=2e-11 charge_rise=-1e-15 charge_fall=1e-15 window=2e-10 tries=2"
rusage traniter tranpoints accept rejected
echo "ital: deck end"
.endc
.end
