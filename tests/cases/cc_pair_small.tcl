# smallest cc_pair, for the label position test
poclay::build cc_pair cc_pair_small {w 1 l 0.13 nf 2 units 2}
