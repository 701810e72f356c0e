# Test sizing that runs a command, for tests/netlist.test
set sizing(test_cell.W_IN) 4.5
exec true
