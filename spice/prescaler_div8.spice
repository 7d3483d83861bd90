* Prescaler, divide by 8

.subckt prescaler_div8 lo test_en div8 vdd vss en
xsquarer lo test_en sq vdd vss en lo_squarer
xdiv2 sq half vdd vss en test_en tspc_div2
xdiv4 half quarter vdd vss en test_en tspc_div2
xdiv8 quarter div8 vdd vss en test_en tspc_div2

* wire loads, estimated before layout
cwire_sq sq vss 3f
cwire_half half vss 2f
cwire_quarter quarter vss 2f
cwire_div8 div8 vss 5f
.ends prescaler_div8
