kit = "sky130"

[targets]
a0_db = 46.0            # typical, the prewarp's design point
ugf_khz = 100.0
phase_margin_deg = 60.0
idd_ua = 10.0
cload_pf = 10.0
vcm = 1.2
vdd_min = 3.0
swing_v = 0.6           # output range about vcm, with A0 within 3 dB
headroom_v = 0.1        # input range above vcm at vdd_min, ss, -40 C

[choices]
input = "pfet_g5v0d10v5"
load = "nfet_g5v0d10v5"
ibias_ua = 1.0
tail_units = 2          # tail over bias diode
units_per_side = 2
gm_id_input = 12.0
gm_id_load = 14.0
gm_id_tail = 10.0
lengths_um = [1.0, 2.0, 4.0, 8.0]
tail_length_um = 4.0
width_grid_um = 0.5
a0_margin_db = 3.0
swing_margin_db = 0.5

[operating]
input_vsd = 1.2
load_vds = 1.2
