* tia10 in the manner of an RC extraction: nets in pieces NET__*, C and Cf as cap_cmim
.subckt tia10 in out ref vdd vss
X0 n1__a in__a vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X1 n1__a in__a vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X2 n2 n1 vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X3 out__a n2__b vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X4 out__a rf1 vss rppd l=13u w=0.5u postsim=1
X5 rf1 in__b vss rppd l=13u w=0.5u postsim=1
X6 out in__c cap_cmim l=7.16u w=7.16u
X7 n2__c in__d cap_cmim l=4.42u w=4.42u
R0 in in__a 12.5
R1 in__a in__b 8.25
R2 in__b in__c 3.5
R3 in__c in__d 2.0
R4 n1 n1__a 10.0
R5 n2 n2__b 6.0
R6 n2__b n2__c 4.0
R7 out out__a 9.0
C0 in vss 1.5f
C1 n2__c in__d 0.21f
C2 out vss 2.25f
.ends tia10
