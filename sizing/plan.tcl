# Stage voltage plan
set plan {}

# corners
dict set plan vdd_v tt 1.20
dict set plan vdd_v ff_cold 1.32
dict set plan vdd_v ss_hot 1.08
dict set plan temp_c tt 27
dict set plan temp_c ff_cold -40
dict set plan temp_c ss_hot 125

# signal and references
dict set plan vcm_v 0.30
dict set plan vb_v 0.90
dict set plan vref_v 0.40
dict set plan bits 10
dict set plan noise_row_bits 8
dict set plan comparators 2
dict set plan sample_rate_hz 50e6
dict set plan phi2_ns 9.0

# sampling capacitors and the parasitics on x and x4
# Both capacitors of a half put their well on x, and the next stage keeps its wells off
# its inputs, so x_wells is 2 and load_wells is 0.
dict set plan cap_cell moscap_p_dense
dict set plan x_wells 2

# switch junctions are estimates until the stage's switches are drawn
dict set plan switch_x_ff 3.0
dict set plan switch_x4_ff 2.0

# buffer
dict set plan buffers 2
# two-stage buffer of blocks/stage/buffer.spice: a 150 uA first-stage tail from the 25 uA
# tap through the local x6 mirror, and 20 x 12.5 uA in the output stage
dict set plan buffer_tail_ua 150
dict set plan buffer_mirror_gain 6
dict set plan buffer_output_ua 250
# Cc is two moscap_p_12 in depletion near 0 V. moscap_cv reads 251 to 302 fF a cell over the
# corners with the gate within 0.2 V of the well (c12_dep_*), so the pair is 0.50 to 0.60 pF.
dict set plan buffer_miller_ff 600
# First-stage gm/Id of pair_p_narrow at 75 uA a side and tt, from an ngspice operating point
# of the pair alone with 0.3 V on its gates and drains (10.4 /V at ss_hot, 14.3 /V at ff_cold)
dict set plan buffer_gm_id 12.5
dict set plan buffer_turn_on_ns 1.0

# next stage as load, per buffer output
dict set plan load_caps 2
dict set plan load_wells 0
dict set plan load_wiring_ff 30
dict set plan cox_ff_um2 12.7

# comparators of blocks/subadc: each side of pair_p_1d is 8.0/0.5 um, and the input and
# reference pairs share the latch nodes
dict set plan comparator_w_um 8.0
dict set plan comparator_l_um 0.5
dict set plan comparator_pairs 2
dict set plan comparator_ua 10

# matching
dict set plan avt_mv_um 3.9
dict set plan abeta_pct_um 0.5
# mirror_bias: four units of two 2.0/3.0 um fingers a tap. The tap's gm/I is 10.95 /V at
# 25 uA and tt (bias_loop bench, gm_id_tap), which is 2/gm_id = 0.18 V of overdrive.
dict set plan tap_gate_um2 48
dict set plan tap_overdrive_v 0.18

# bias cell and ladder
dict set plan taps 4
# Taps 1 and 2 bias the stage's buffers and are counted in the buffers' measured current.
# Taps 3 and 4 feed the load stage from its own supply. The cell's own branches are measured
# on buffer_step (bias_ua).
dict set plan supply_taps 2
# ladder of four rppd units across vrefp and vrefn
dict set plan ladder_ohm 40000
