* Settle and hold of grading (bypass open to bypass closed) at -40, 27 and 85 C, in seconds. A cell near its
* trip point flips on leakage, in milliseconds at 27 C and about 400 times slower at -40 C; the flip-time note
* gives the runs. Between these temperatures the time is interpolated on a log scale. At ss and -40 C the 5 s
* (the sequencer's longest hold) still leaves some cells mid-flip, so it grades them up to five codes low.
.param cold = -40 hold_cold = 5 room = 27 hold_room = 10m hot = 85 hold_hot = 1m
