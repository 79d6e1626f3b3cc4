* mixer_core: gm pair, current bleed, switching quad and RC load, drawn and extracted as one cell

.include "gm_pair.spice"
.include "bleed.spice"
.include "switch_quad.spice"
.include "rc_load.spice"

.subckt mixer_core gate_p gate_n lo_p lo_n if_p if_n bleed_gate vdd vss
xgm gate_p gate_n drain_p drain_n vss gm_pair
xbl bleed_gate drain_p drain_n vdd bleed
xsq drain_p drain_n lo_p lo_n if_p if_n vss switch_quad
xrl vdd if_p if_n rc_load
.ends mixer_core
