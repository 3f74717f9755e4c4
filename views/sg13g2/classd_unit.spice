* classd_unit for sg13g2, written by sicdsize/generators/classd_hdl21.py with Hdl21
* from designs/sg13g2/classd_unit.toml; generated, not edited

.SUBCKT classd_driver
+ IN EN GP GN VDD VSS 
* No parameters

xXG_PA
+ N1 IN VDD VDD 
+ sg13_lv_pmos
+ w='0.77u' l='0.13u' ng='1' m='1' 

xXG_PB
+ N1 ENC VDD VDD 
+ sg13_lv_pmos
+ w='1.53u' l='0.13u' ng='1' m='1' 

xXG_C
+ VDD G1 VDD VDD 
+ sg13_lv_pmos
+ w='2u' l='0.5u' ng='1' m='1' 

xXG_NA
+ N1 IN G1 VSS 
+ sg13_lv_nmos
+ w='0.77u' l='0.13u' ng='1' m='1' 

xXG_NB
+ G1 ENC VSS VSS 
+ sg13_lv_nmos
+ w='0.77u' l='0.13u' ng='1' m='1' 

xXM_NE
+ M1 EN VSS VSS 
+ sg13_lv_nmos
+ w='0.6u' l='0.13u' ng='1' m='1' 

xXM_NR
+ M1 ENL VSS VSS 
+ sg13_lv_nmos
+ w='0.3u' l='0.13u' ng='1' m='1' 

xXM_NQ
+ QMB QM M1 VSS 
+ sg13_lv_nmos
+ w='0.3u' l='0.13u' ng='1' m='1' 

xXM_NI
+ QMB IN M2 VSS 
+ sg13_lv_nmos
+ w='0.3u' l='0.13u' ng='1' m='1' 

xXM_NL
+ M2 ENLB M1 VSS 
+ sg13_lv_nmos
+ w='0.6u' l='0.13u' ng='1' m='1' 

xXM_PE
+ QMB EN VDD VDD 
+ sg13_lv_pmos
+ w='0.77u' l='0.13u' ng='1' m='1' 

xXM_PQ
+ QMB QM M3 VDD 
+ sg13_lv_pmos
+ w='0.9u' l='0.13u' ng='1' m='1' 

xXM_PI
+ M3 IN VDD VDD 
+ sg13_lv_pmos
+ w='0.15u' l='0.13u' ng='1' m='1' 

xXM_PL
+ M3 ENLB VDD VDD 
+ sg13_lv_pmos
+ w='0.3u' l='0.13u' ng='1' m='1' 

xXM_IP
+ QM QMB VDD VDD 
+ sg13_lv_pmos
+ w='0.9u' l='0.13u' ng='1' m='1' 

xXM_IN
+ QM QMB VSS VSS 
+ sg13_lv_nmos
+ w='0.9u' l='0.13u' ng='1' m='1' 

xXS_NQ
+ SL QMB VSS VSS 
+ sg13_lv_nmos
+ w='0.6u' l='0.13u' ng='1' m='1' 

xXS_NB
+ SL SLB S1 VSS 
+ sg13_lv_nmos
+ w='0.3u' l='0.13u' ng='1' m='1' 

xXS_NI
+ S1 IN VSS VSS 
+ sg13_lv_nmos
+ w='0.15u' l='0.13u' ng='1' m='1' 

xXS_NS
+ S1 ENC VSS VSS 
+ sg13_lv_nmos
+ w='0.3u' l='0.13u' ng='1' m='1' 

xXS_PQ
+ S2 QMB VDD VDD 
+ sg13_lv_pmos
+ w='1.2u' l='0.13u' ng='1' m='1' 

xXS_PB
+ SL SLB S2 VDD 
+ sg13_lv_pmos
+ w='0.9u' l='0.13u' ng='1' m='1' 

xXS_PI
+ SL IN S2 VDD 
+ sg13_lv_pmos
+ w='0.54u' l='0.13u' ng='1' m='1' 

xXS_IP
+ SLB SL VDD VDD 
+ sg13_lv_pmos
+ w='0.6u' l='0.13u' ng='1' m='1' 

xXS_IN
+ SLB SL VSS VSS 
+ sg13_lv_nmos
+ w='1.2u' l='0.13u' ng='1' m='1' 

xXS_OP
+ ENC SLB VDD VDD 
+ sg13_lv_pmos
+ w='2.29u' l='0.13u' ng='1' m='1' 

xXS_ON
+ ENC SLB VSS VSS 
+ sg13_lv_nmos
+ w='1.54u' l='0.13u' ng='1' m='1' 

xXFP_P
+ GP C VDD VDD 
+ sg13_lv_pmos
+ w='61.23u' l='0.13u' ng='13' m='1' 

xXFP_H
+ GP ENLB VDD VDD 
+ sg13_lv_pmos
+ w='0.3u' l='0.13u' ng='1' m='1' 

xXFP_N
+ GP C FP VSS 
+ sg13_lv_nmos
+ w='30.59u' l='0.13u' ng='7' m='1' 

xXFP_C
+ FP ENLB VSS VSS 
+ sg13_lv_nmos
+ w='30.59u' l='0.13u' ng='7' m='1' 

xXFP_R
+ FP ENL VSS VSS 
+ sg13_lv_nmos
+ w='0.3u' l='0.13u' ng='1' m='1' 

xXFN_C
+ FN ENL VDD VDD 
+ sg13_lv_pmos
+ w='46.5u' l='0.18u' ng='10' m='1' 

xXFN_P
+ GN C FN VDD 
+ sg13_lv_pmos
+ w='33.6u' l='0.13u' ng='7' m='1' 

xXFN_N
+ GN C VSS VSS 
+ sg13_lv_nmos
+ w='17.68u' l='0.13u' ng='4' m='1' 

xXFN_H
+ GN ENL VSS VSS 
+ sg13_lv_nmos
+ w='0.3u' l='0.13u' ng='1' m='1' 

xXE1_P
+ D EN VDD VDD 
+ sg13_lv_pmos
+ w='0.15u' l='0.71u' ng='1' m='1' 

xXE1_N
+ D EN VSS VSS 
+ sg13_lv_nmos
+ w='0.86u' l='0.13u' ng='1' m='1' 

xXE1_C
+ VDD D VDD VDD 
+ sg13_lv_pmos
+ w='1.98u' l='0.5u' ng='1' m='1' 

xXE2_P
+ ENLB D VDD VDD 
+ sg13_lv_pmos
+ w='6.76u' l='0.13u' ng='2' m='1' 

xXE2_N
+ ENLB D VSS VSS 
+ sg13_lv_nmos
+ w='0.85u' l='0.13u' ng='1' m='1' 

xXE3_P
+ ENL ENLB VDD VDD 
+ sg13_lv_pmos
+ w='1.89u' l='0.13u' ng='1' m='1' 

xXE3_N
+ ENL ENLB VSS VSS 
+ sg13_lv_nmos
+ w='3.78u' l='0.13u' ng='1' m='1' 

xXD1_P
+ N2 N1 VDD VDD 
+ sg13_lv_pmos
+ w='2.48u' l='0.13u' ng='1' m='1' 

xXD1_N
+ N2 N1 VSS VSS 
+ sg13_lv_nmos
+ w='1.24u' l='0.13u' ng='1' m='1' 

xXD2_P
+ N3 N2 VDD VDD 
+ sg13_lv_pmos
+ w='7.68u' l='0.13u' ng='2' m='1' 

xXD2_N
+ N3 N2 VSS VSS 
+ sg13_lv_nmos
+ w='3.84u' l='0.13u' ng='1' m='1' 

xXD3_P
+ C N3 VDD VDD 
+ sg13_lv_pmos
+ w='26.64u' l='0.13u' ng='6' m='1' 

xXD3_N
+ C N3 VSS VSS 
+ sg13_lv_nmos
+ w='13.32u' l='0.13u' ng='3' m='1' 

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
