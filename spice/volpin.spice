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
* Estimated from the floorplan: about 60 um of met2 from the filter to the
* buffer input, the EN bus across the trim row, and the ATEST run to its pin.
Cwire_vref VREF VSS 6f
Cwire_vref_vdd VREF VDD 0.5f
Cwire_bufout BUFOUT VSS 3f
Cwire_atest ATEST VSS 15f
Cwire_en0 EN0 VSS 4f
Cwire_en1 EN1 VSS 4f
Cwire_en2 EN2 VSS 4f
Cwire_en3 EN3 VSS 4f
Cwire_en4 EN4 VSS 4f
Cwire_en4_vref EN4 VREF 0.3f
Cwire_on ON VSS 3f
Cwire_on_n ON_N VSS 3f
Cwire_curv CURV VSS 3f
Cwire_curv_n CURV_N VSS 3f
.ends volpin
