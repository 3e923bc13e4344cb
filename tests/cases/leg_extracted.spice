* One 2R leg in the form signoff extract writes, with hand-set wires
* Written for tests/test_extraction.py and tests/test_ladder_reduction.py.
* LEG reaches a fork through 2 ohm, then the outer units through 4 and 6
* ohm of route and a 1 ohm head each. Their middle ends meet at MID after
* a 1 ohm head each, and each inner unit hangs 3 ohm and a 1 ohm head off MID.
.subckt leg IN LEG VSS
X0 IN__t0 MID__t0 VSS sky130_fd_pr__res_high_po_0p69 l=41.285
X1 IN__t1 MID__t1 VSS sky130_fd_pr__res_high_po_0p69 l=41.285
X2 MID__t2 LEG__t0 VSS sky130_fd_pr__res_high_po_0p69 l=41.285
X3 MID__t3 LEG__t1 VSS sky130_fd_pr__res_high_po_0p69 l=41.285
R0 LEG LEG__n1 2.0
R1 LEG__n1 LEG__n2 4.0
R2 LEG__n1 LEG__n3 6.0
R3 LEG__n2 LEG__t0 1.0
R4 LEG__n3 LEG__t1 1.0
R5 MID__t2 MID 1.0
R6 MID__t3 MID 1.0
R7 MID MID__n1 3.0
R8 MID__n1 MID__t0 1.0
R9 MID MID__n2 3.0
R10 MID__n2 MID__t1 1.0
R11 IN IN__t0 1.0
R12 IN IN__t1 1.0
C0 LEG VSS 1e-15
.ends leg
