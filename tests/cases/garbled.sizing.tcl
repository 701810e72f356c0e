# Test sizing with an unclosed brace, for tests/netlist.test
set sizing(test_cell.W_IN) 4.5
set sizing(test_cell.L_IN) {0.5
set sizing(test_cell.NF_IN) 2
