# cc_pair at 8 um per device and 0.5 um length
poclay::build cc_pair cc_pair_long {w 2 l 0.5 nf 2 units 2}
