* A netlist without the cell's subcircuit, for tests/reference.test
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
