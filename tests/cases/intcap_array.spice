* intcap stand-in: 4 units on cenv, 32 on cref, 4 dummies, and round wire values that the tests work through
.subckt intcap cref cenv VSS
X0 cenv__a VSS__p0 cap_cmim l=10u w=10u
X1 cenv__a VSS__p0 cap_cmim l=10u w=10u
X2 cenv__b VSS__p1 cap_cmim l=10u w=10u
X3 cenv__b VSS__p1 cap_cmim l=10u w=10u
X4 cref__c VSS__p0 cap_cmim l=10u w=10u
X5 cref__d VSS__p1 cap_cmim l=10u w=10u
X6 cref__c VSS__p0 cap_cmim l=10u w=10u
X7 cref__d VSS__p1 cap_cmim l=10u w=10u
X8 cref__c VSS__p0 cap_cmim l=10u w=10u
X9 cref__d VSS__p1 cap_cmim l=10u w=10u
X10 cref__c VSS__p0 cap_cmim l=10u w=10u
X11 cref__d VSS__p1 cap_cmim l=10u w=10u
X12 cref__c VSS__p0 cap_cmim l=10u w=10u
X13 cref__d VSS__p1 cap_cmim l=10u w=10u
X14 cref__c VSS__p0 cap_cmim l=10u w=10u
X15 cref__d VSS__p1 cap_cmim l=10u w=10u
X16 cref__c VSS__p0 cap_cmim l=10u w=10u
X17 cref__d VSS__p1 cap_cmim l=10u w=10u
X18 cref__c VSS__p0 cap_cmim l=10u w=10u
X19 cref__d VSS__p1 cap_cmim l=10u w=10u
X20 cref__c VSS__p0 cap_cmim l=10u w=10u
X21 cref__d VSS__p1 cap_cmim l=10u w=10u
X22 cref__c VSS__p0 cap_cmim l=10u w=10u
X23 cref__d VSS__p1 cap_cmim l=10u w=10u
X24 cref__c VSS__p0 cap_cmim l=10u w=10u
X25 cref__d VSS__p1 cap_cmim l=10u w=10u
X26 cref__c VSS__p0 cap_cmim l=10u w=10u
X27 cref__d VSS__p1 cap_cmim l=10u w=10u
X28 cref__c VSS__p0 cap_cmim l=10u w=10u
X29 cref__d VSS__p1 cap_cmim l=10u w=10u
X30 cref__c VSS__p0 cap_cmim l=10u w=10u
X31 cref__d VSS__p1 cap_cmim l=10u w=10u
X32 cref__c VSS__p0 cap_cmim l=10u w=10u
X33 cref__d VSS__p1 cap_cmim l=10u w=10u
X34 cref__c VSS__p0 cap_cmim l=10u w=10u
X35 cref__d VSS__p1 cap_cmim l=10u w=10u
X36 VSS__p0 VSS__p1 cap_cmim l=10u w=10u
X37 VSS__p1 VSS__p0 cap_cmim l=10u w=10u
X38 VSS__p0 VSS__p0 cap_cmim l=10u w=10u
X39 VSS__p1 VSS__p1 cap_cmim l=10u w=10u
Rw0 cenv cenv__a 0.5
Rw1 cenv__a cenv__b 0.03
Rw2 cref cref__c 0.4
Rw3 cref__c cref__d 0.03
Rw4 VSS VSS__p0 2.2
Rw5 VSS__p0 VSS__p1 0.02
Cw0 VSS cenv__a 1e-14
Cw1 cenv__b VSS__p1 6f
Cw2 VSS cref__c 6e-14
Cw3 cref__d VSS 40f
Cw4 cenv__a cref__c 1.5e-15
Cw5 cref__d cenv__b 0.5f
Cw6 VSS__p0 VSS__p1 3f
.ends intcap
