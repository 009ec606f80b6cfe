* operating point of akarel_cfia (instance xdut) from the enabled phase 1 state
* These are the probed top level's guesses, for the same reasons, with the
* probe nodes left out. Keep the two files alike.

.include $ROOT/bench/held_amp.inc
.include $ROOT/bench/held_clock.inc
