# Magic script that never ends, for the watchdog test
while {1} {}
