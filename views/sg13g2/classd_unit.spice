* classd_unit for sg13g2, written by sicdsize/generators/classd_hdl21.py with Hdl21
* from designs/sg13g2/classd_unit.toml; generated, not edited

.SUBCKT classd_driver
+ IN EN GP GN VDD VSS 
* No parameters

xXG_PA
+ N1 IN VDD VDD 
+ sg13_lv_pmos
+ w='0.31u' l='0.13u' ng='1' m='1' 

xXG_PB
+ N1 EN VDD VDD 
+ sg13_lv_pmos
+ w='0.31u' l='0.13u' ng='1' m='1' 

xXG_NA
+ N1 IN G1 VSS 
+ sg13_lv_nmos
+ w='0.31u' l='0.13u' ng='1' m='1' 

xXG_NB
+ G1 EN VSS VSS 
+ sg13_lv_nmos
+ w='0.31u' l='0.13u' ng='1' m='1' 

xXFP_P
+ GP C VDD VDD 
+ sg13_lv_pmos
+ w='68.18u' l='0.13u' ng='14' m='1' 

xXFP_H
+ GP ENLB VDD VDD 
+ sg13_lv_pmos
+ w='0.3u' l='0.13u' ng='1' m='1' 

xXFP_N
+ GP C FP VSS 
+ sg13_lv_nmos
+ w='30.66u' l='0.13u' ng='7' m='1' 

xXFP_C
+ FP ENLB VSS VSS 
+ sg13_lv_nmos
+ w='30.66u' l='0.13u' ng='7' m='1' 

xXFN_C
+ FN ENL VDD VDD 
+ sg13_lv_pmos
+ w='60u' l='0.18u' ng='12' m='1' 

xXFN_P
+ GN C FN VDD 
+ sg13_lv_pmos
+ w='43.29u' l='0.13u' ng='9' m='1' 

xXFN_N
+ GN C VSS VSS 
+ sg13_lv_nmos
+ w='19.68u' l='0.13u' ng='4' m='1' 

xXFN_H
+ GN ENL VSS VSS 
+ sg13_lv_nmos
+ w='0.3u' l='0.13u' ng='1' m='1' 

xXE1_P
+ D EN VDD VDD 
+ sg13_lv_pmos
+ w='0.15u' l='1.5u' ng='1' m='1' 

xXE1_N
+ D EN VSS VSS 
+ sg13_lv_nmos
+ w='0.3u' l='0.13u' ng='1' m='1' 

xXE2_P
+ ENLB D VDD VDD 
+ sg13_lv_pmos
+ w='8.04u' l='0.13u' ng='2' m='1' 

xXE2_N
+ ENLB D VSS VSS 
+ sg13_lv_nmos
+ w='4.02u' l='0.13u' ng='1' m='1' 

xXE3_P
+ ENL ENLB VDD VDD 
+ sg13_lv_pmos
+ w='9.6u' l='0.13u' ng='2' m='1' 

xXE3_N
+ ENL ENLB VSS VSS 
+ sg13_lv_nmos
+ w='4.8u' l='0.13u' ng='1' m='1' 

xXD1_P
+ N2 N1 VDD VDD 
+ sg13_lv_pmos
+ w='1.68u' l='0.13u' ng='1' m='1' 

xXD1_N
+ N2 N1 VSS VSS 
+ sg13_lv_nmos
+ w='0.84u' l='0.13u' ng='1' m='1' 

xXD2_P
+ N3 N2 VDD VDD 
+ sg13_lv_pmos
+ w='6.72u' l='0.13u' ng='2' m='1' 

xXD2_N
+ N3 N2 VSS VSS 
+ sg13_lv_nmos
+ w='3.36u' l='0.13u' ng='1' m='1' 

xXD3_P
+ C N3 VDD VDD 
+ sg13_lv_pmos
+ w='26.88u' l='0.13u' ng='6' m='1' 

xXD3_N
+ C N3 VSS VSS 
+ sg13_lv_nmos
+ w='13.44u' l='0.13u' ng='3' m='1' 

.ENDS

.SUBCKT classd_output
+ GP GN OUT VDD VSS 
* No parameters

xMP
+ OUT GP VDD VDD 
+ sg13_lv_pmos
+ w='272.8u' l='0.13u' ng='55' m='1' 

xMN
+ OUT GN VSS VSS 
+ sg13_lv_nmos
+ w='78.72u' l='0.13u' ng='16' m='1' 

xMBP1
+ BP1 BP1 VDD VDD 
+ sg13_lv_pmos
+ w='0.5u' l='0.5u' ng='1' m='1' 

xMBP2
+ BP2 BP2 BP1 BP1 
+ sg13_lv_pmos
+ w='0.5u' l='0.5u' ng='1' m='1' 

xMBP3
+ OUT OUT BP2 BP2 
+ sg13_lv_pmos
+ w='0.5u' l='0.5u' ng='1' m='1' 

xMBN1
+ BN1 BN1 OUT OUT 
+ sg13_lv_pmos
+ w='0.5u' l='0.5u' ng='1' m='1' 

xMBN2
+ BN2 BN2 BN1 BN1 
+ sg13_lv_pmos
+ w='0.5u' l='0.5u' ng='1' m='1' 

xMBN3
+ VSS VSS BN2 BN2 
+ sg13_lv_pmos
+ w='0.5u' l='0.5u' ng='1' m='1' 

.ENDS

.SUBCKT classd_unit
+ IN EN OUT VDD VSS 
* No parameters

xXDRV
+ IN EN GP GN VDD VSS 
+ classd_driver
* No parameters


xXOUT
+ GP GN OUT VDD VSS 
+ classd_output
* No parameters


.ENDS
