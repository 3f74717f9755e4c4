* a small cell in the hierarchy of the schematic netlists, for the tests of the stress bench
.subckt stage A EN Y VDD VSS
xXP Y A VDD VDD sg13_lv_pmos w='1u' l='0.13u' ng='1' m='1'
xXN Y A MID VSS sg13_lv_nmos w='1u' l='0.13u' ng='1' m='1'
xXS MID EN VSS VSS
+ sg13_lv_nmos w='1u' l='0.13u' ng='1' m='1'
.ends stage

.subckt classd_unit IN EN OUT VDD VSS
xXDRV IN EN G VDD VSS stage
xMP OUT G VDD VDD sg13_lv_pmos w='2u' l='0.13u' ng='2' m='1'
xMN OUT G VSS VSS sg13_lv_nmos w='1u' l='0.13u' ng='1' m='1'
.ends classd_unit
