source [file join [file dirname [info script]] .. lib osc.tcl]

# The swing bench's vox_peak_v is the larger of these two, and its other oxide
# figures cover the bank switches and the buffer.
osc::main {
    set table [osc::load swing.dat]
    foreach {figure prefix} {pair_oxide_peak_v vox_pair_ varactor_oxide_peak_v vox_var_} {
        osc::attempt swing.dat {
            set names [lsearch -all -inline -glob [dict keys $table] ${prefix}*]
            if {![llength $names]} {
                osc::fail "no ${prefix}* columns"
            }
            osc::figure $figure [tcl::mathfunc::max {*}[lmap name $names {
                osc::peak_abs [osc::column $table $name]
            }]]
        }
    }
}
