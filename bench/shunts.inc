* node shunts for an operating point
* The bias core and the clock driver's latches have more than one state, and
* their operating point fails without a path from every node to ground. The
* shunts also feed the bias core out of its zero-current state, so they stay
* out of every transient, where a missing start-up must show.
.option rshunt=1e10
