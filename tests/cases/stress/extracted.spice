* the same cell flat, with net pieces and parasitics as Magic writes them, MP in two fingers and one device more
.subckt classd_unit IN EN OUT VDD VSS
X0 g__label1xt0 IN__label2xt0 VDD VDD__label3xt0 sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u
X1 xxdrv_mid IN g VSS sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u
X2 xxdrv_mid__a_10_20t1 EN VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u
X3 OUT__label0xt1 g VDD VDD__label3xt0 sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u
X4 VDD g OUT VDD__label3xt0 sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u
X5 OUT g VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u
X6 a_30_40 EN VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=0.5u l=0.13u
Rw0 OUT OUT__label0xt1 0.5
Rw1 g g__label1xt0 2.0
Cw0 OUT VSS 1e-15
.ends classd_unit
