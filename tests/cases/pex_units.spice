* a small extracted netlist in Magic's form, for tests/test_pex_merge.py
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.2p pd=1.2u as=0.1p ps=0.4u w=1u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.3p pd=1.6u as=0.4p ps=2.0u w=1u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.2p pd=1.2u as=0.1p ps=0.4u w=2u l=0.13u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.13u pre_layout=0
X4 A VSS cap_cmim l=3.5u w=3.5u
Cw0 A B 1.5e-15
Cw1 G VSS 2e-16
.ends cell
