# Test sizing for tests/netlist.test
set sizing(test_cell.W_IN) 4.5
set sizing(test_cell.WF_IN) 2.25
set sizing(test_cell.L_IN) 0.5
set sizing(test_cell.NF_IN) 2
set sizing(test_cell.W_LOAD) 1.25
set sizing(test_cell.tail_ua) 20.0
set sizing(test_cell.parameters) {W_IN WF_IN L_IN NF_IN W_LOAD tail_ua}
set sizing(other_cell.W_IN) 9
set sizing(other_cell.parameters) {W_IN WF_IN L_IN NF_IN W_LOAD}
