* Deck that never ends, for the watchdog test
* point 0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef
r1 a 0 1k
v1 a 0 1
.control
echo "ital: loaded"
let spin = 1
while spin > 0
  let spin = 1
end
echo "ital: deck end"
.endc
.end
