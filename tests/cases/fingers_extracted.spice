* fingers_extracted.spice  extracted netlist with split MOS fingers
.subckt cell tp tn gate vdd gnd
X0 swp gate swn gnd sg13_lv_nmos ad=0.57p pd=3.38u as=0.5p ps=3.2u w=3u l=0.13u pre_layout=0
X1 swn gate swp gnd sg13_lv_nmos ad=0.6p pd=3.5u as=0.4p ps=3u w=3u l=0.13u pre_layout=0
X2 swp gate swn gnd sg13_lv_nmos ad=0.57p pd=3.38u as=0 ps=0 w=3u l=0.13u pre_layout=0
X3 gnd gnd gnd gnd sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X4 out gate vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 out other vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X6 swp gate swn gnd sg13_lv_nmos ad=0.57p pd=3.38u as=0.5p ps=3.2u w=3u l=0.26u pre_layout=0
X7 tp swp cap_cmim l=3.78u w=3.78u
Cw0 swp swn 1.08e-15
Cw1 tp gnd 8.6e-15
.ends cell
