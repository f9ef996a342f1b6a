* caparray stand-in: 4 units on ca, 12 on cb, 2 dummies, and round wire values
.subckt caparray cb ca VSS
X0 ca__1 VSS__1 cap_cmim l=10u w=10u
X1 ca__2 VSS__1 cap_cmim l=10u w=10u
X2 ca__3 VSS__2 cap_cmim l=10u w=10u
X3 ca__4 VSS__2 cap_cmim l=10u w=10u
X4 cb__1 VSS__1 cap_cmim l=10u w=10u
X5 cb__1 VSS__1 cap_cmim l=10u w=10u
X6 cb__1 VSS__1 cap_cmim l=10u w=10u
X7 cb__1 VSS__1 cap_cmim l=10u w=10u
X8 cb__1 VSS__1 cap_cmim l=10u w=10u
X9 cb__1 VSS__1 cap_cmim l=10u w=10u
X10 cb__2 VSS__2 cap_cmim l=10u w=10u
X11 cb__2 VSS__2 cap_cmim l=10u w=10u
X12 cb__2 VSS__2 cap_cmim l=10u w=10u
X13 cb__2 VSS__2 cap_cmim l=10u w=10u
X14 cb__2 VSS__2 cap_cmim l=10u w=10u
X15 cb__2 VSS__2 cap_cmim l=10u w=10u
X16 VSS__3 VSS__3 cap_cmim l=10u w=10u
X17 VSS__4 VSS__4 cap_cmim l=10u w=10u
Rw0 ca ca__1 0.5
Rw1 cb cb__1 0.25
Cw0 VSS ca__1 10f
Cw1 VSS cb__1 30f
Cw2 ca__2 cb__2 6f
.ends caparray
