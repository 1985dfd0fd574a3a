proc unit {name device overrides} {
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [sky130::${device}_defaults] $overrides]
    sky130::${device}_draw $parameters
    select top cell
    gds write build/gds/units/$name.gds
}

# STRINGS
unit madstep_unit_res2p85 sky130_fd_pr__res_high_po_2p85 {l 16.3 guard 0}
unit madstep_unit_res1p41 sky130_fd_pr__res_high_po_1p41 {l 107.34 guard 0}

# SWITCHES
# No guard rings, since the layout script draws one tap strip along each row of switches.
unit madstep_unit_nfet sky130_fd_pr__nfet_01v8 {w 1 l 0.15 guard 0 topc 0 botc 1}
unit madstep_unit_pfet sky130_fd_pr__pfet_01v8 {w 1 l 0.15 guard 0 topc 1 botc 0}

# HOLD CAPACITOR
unit madstep_unit_mim sky130_fd_pr__cap_mim_m3_1 {w 22.21 l 22.21}

# FOLLOWER OTA
# Two fingers each and no guard ring, since the script interleaves the units and draws the tap rings.
unit madstep_unit_ota_pair sky130_fd_pr__pfet_01v8_lvt {w 20 l 2 nf 2 guard 0 topc 1 botc 0}
unit madstep_unit_ota_tail sky130_fd_pr__pfet_01v8 {w 10 l 1 nf 2 guard 0 topc 1 botc 0}
unit madstep_unit_ota_mirror sky130_fd_pr__nfet_01v8_lvt {w 12 l 2 nf 2 guard 0 topc 0 botc 1}
unit madstep_unit_ota_res sky130_fd_pr__res_high_po_0p35 {l 50 guard 0}

# PREAMP
# Two fingers on a shared drain each, with the gate contact on top only, so that a mirrored
# copy gives a row a second gate bus along its bottom.
unit madstep_unit_preamp_pair sky130_fd_pr__pfet_01v8_lvt {w 14.5 l 0.35 nf 2 guard 0 topc 1 botc 0}
unit madstep_unit_preamp_tail sky130_fd_pr__pfet_01v8 {w 10 l 1 nf 2 guard 0 topc 1 botc 0}
unit madstep_unit_preamp_mirror sky130_fd_pr__nfet_01v8_lvt {w 10 l 3 nf 2 guard 0 topc 1 botc 0}
unit madstep_unit_preamp_stage_n sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.5 nf 2 guard 0 topc 1 botc 0}
unit madstep_unit_preamp_stage_p sky130_fd_pr__pfet_01v8 {w 4 l 1 nf 2 guard 0 topc 1 botc 0}
unit madstep_unit_preamp_clamp sky130_fd_pr__res_high_po_1p41 {l 50.94 guard 0}

# OUTPUT STAGE
unit madstep_unit_out_n1 sky130_fd_pr__nfet_01v8 {w 1 l 0.15 guard 0 topc 1 botc 0}
unit madstep_unit_out_n2 sky130_fd_pr__nfet_01v8 {w 2 l 0.15 guard 0 topc 1 botc 0}
unit madstep_unit_out_p05 sky130_fd_pr__pfet_01v8 {w 0.5 l 0.15 guard 0 topc 0 botc 1}
unit madstep_unit_out_p2 sky130_fd_pr__pfet_01v8 {w 2 l 0.15 guard 0 topc 0 botc 1}

# BIAS
unit madstep_unit_bias_n sky130_fd_pr__nfet_01v8 {w 4 l 2 guard 0 topc 1 botc 0}
unit madstep_unit_bias_p sky130_fd_pr__pfet_01v8 {w 10 l 1 guard 0 topc 0 botc 1}

# BIAS DISTRIBUTION
# One finger each and no guard ring. Every gate contact faces away from the unit that the
# script stacks it with, so the strips between a mirror row and its cascode row join straight.
unit madstep_unit_biasdist_n sky130_fd_pr__nfet_01v8 {w 8 l 12 guard 0 topc 0 botc 1}
unit madstep_unit_biasdist_nc sky130_fd_pr__nfet_01v8 {w 8 l 2 guard 0 topc 1 botc 0}
unit madstep_unit_biasdist_p sky130_fd_pr__pfet_01v8_lvt {w 20 l 12 guard 0 topc 1 botc 0}
unit madstep_unit_biasdist_pc sky130_fd_pr__pfet_01v8_lvt {w 20 l 2 guard 0 topc 0 botc 1}
unit madstep_unit_biasdist_res sky130_fd_pr__res_high_po_0p35 {l 20 guard 0}

# DECOUPLING
# One finger with its gate contact on top only. The script mirrors every other row about that
# contact, so two rows share one gate bar, and abuts the units so neighbours share a diffusion strip.
unit madstep_unit_decap sky130_fd_pr__nfet_01v8 {w 5 l 4 guard 0 topc 1 botc 0}

quit -noprompt
