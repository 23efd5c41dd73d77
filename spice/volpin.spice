* Volpin nanowatt voltage reference macro
.subckt volpin VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST_EN CURV_EN IBIAS VREF ATEST

* CONTROL
Xctrl VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST_EN CURV_EN EN0 EN1 EN2 EN3 EN4 ON ON_N CURV CURV_N volpin_ctrl

* REFERENCE
Xcore VDD VSS VX VREF volpin_core
Xtrim VX VREF VSS EN0 EN1 EN2 EN3 EN4 volpin_trim
Xfilter VREF VSS volpin_filter
Xcurv VDD VSS VX VREF CURV CURV_N volpin_curv

* TEST PATH
Xbuf VDD VSS IBIAS VREF BUFOUT volpin_buf
Xgate BUFOUT ATEST ON ON_N VDD VSS volpin_tgate

* ROUTING BETWEEN BLOCKS
* The top-level part of the drawn macro's extraction: every pair of nets of this level
* at 0.3 fF or more, and onto VX and VREF from 0.1 fF. Written by make top-wires
* (python3 -m volpin.wires --spice), which prints the whole comparison.
Cwire_bufout_vss BUFOUT VSS 4.6f
Cwire_curv_curv_n CURV CURV_N 13f
Cwire_curv_vdd CURV VDD 1.9f
Cwire_curv_vss CURV VSS 15f
Cwire_curv_vx CURV VX 0.2f
Cwire_curv_en_vss CURV_EN VSS 0.52f
Cwire_curv_n_vdd CURV_N VDD 1.7f
Cwire_curv_n_vss CURV_N VSS 14f
Cwire_curv_n_vx CURV_N VX 0.66f
Cwire_en0_en1 EN0 EN1 3.7f
Cwire_en0_on_n EN0 ON_N 3.2f
Cwire_en0_vss EN0 VSS 1.3f
Cwire_en1_en2 EN1 EN2 4.1f
Cwire_en1_vss EN1 VSS 1.2f
Cwire_en2_en3 EN2 EN3 4.6f
Cwire_en2_vss EN2 VSS 1.4f
Cwire_en3_en4 EN3 EN4 5f
Cwire_en3_vss EN3 VSS 1.5f
Cwire_en4_vref EN4 VREF 0.55f
Cwire_en4_vss EN4 VSS 3.4f
Cwire_en4_vx EN4 VX 0.1f
Cwire_ibias_vss IBIAS VSS 1.3f
Cwire_on_on_n ON ON_N 6f
Cwire_on_vdd ON VDD 0.55f
Cwire_on_vss ON VSS 4.9f
Cwire_on_n_vdd ON_N VDD 0.33f
Cwire_on_n_vss ON_N VSS 3.2f
Cwire_test_en_vss TEST_EN VSS 0.51f
Cwire_trim0_vss TRIM0 VSS 0.49f
Cwire_trim1_vss TRIM1 VSS 0.45f
Cwire_trim2_vss TRIM2 VSS 0.45f
Cwire_trim3_vss TRIM3 VSS 0.44f
Cwire_trim4_vss TRIM4 VSS 0.44f
Cwire_vdd_vss VDD VSS 52f
Cwire_vx_vdd VX VDD 0.12f
Cwire_vref_vss VREF VSS 54f
Cwire_vref_vx VREF VX 2.9f
Cwire_vx_vss VX VSS 22f
.ends volpin
