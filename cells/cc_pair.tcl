# cc_pair at the gain stage's input size: 20 um per device at 0.13 um
poclay::build cc_pair cc_pair {w 5 l 0.13 nf 2 units 2}
