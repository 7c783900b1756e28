# model includes of one corner, in the order of the kit's own .lib sections
proc corner_header {kit devices passives} {
    set set [expr {$passives eq "typical" ? "nom" : $passives}]
    set text ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0\n"
    append text ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
    foreach file [list continuous/parameters_fet_$devices.spice continuous/parameters_res_$set.spice \
            continuous/parameters_cap_$set.spice continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
            continuous/models_capacitors.spice corners/$devices.spice corners/$devices/specialized_cells.spice \
            rescap/res_${passives}__cap_$passives.spice rescap/res_${passives}__cap_${passives}__lin.spice] {
        append text ".include [file join $kit $file]\n"
    }
    return $text
}
