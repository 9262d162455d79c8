* Deck for the mismatch writer's tests: two parents and a lone leaf, each its own copy
vdd vdd 0 0.7
vin in 0 0
xone in a vdd 0 test_parent__one
xtwo a b vdd 0 test_parent__two
xlone b c vdd 0 test_leaf__lone width=3
xkit c d vdd 0 BUFx2_ASAP7_75t_R
