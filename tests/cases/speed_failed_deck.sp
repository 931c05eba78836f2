Speed bench test: a deck that names a missing subcircuit
V1 a 0 1
X1 a 0 no_such_cell
.control
op
.endc
.end
