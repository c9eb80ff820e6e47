proc format_case {name} {
    file join $::cases_folder format $name
}

# GOOD FILES

case "well-formed table" {
    set table [osc::read_table [format_case good.dat]]
    expect_equal [dict keys $table] {time vd} "columns"
    expect_equal [llength [osc::column $table time]] 3 "rows"
    expect_within [lindex [osc::column $table vd] 1] -0.25 0 "vd row 2"
    expect_within [lindex [osc::scale $table] 2] 2e-12 0 "scale row 3"
}

case "complex pair becomes re and im" {
    set table [osc::read_table [format_case complex.dat]]
    expect_equal [dict keys $table] {frequency zd:re zd:im zm li} "columns"
    set magnitude [osc::magnitude $table zd]
    expect_within [lindex $magnitude 0] 5.0 1e-12 "|zd| at 1 GHz"
    expect_within [lindex $magnitude 1] 10.0 1e-12 "|zd| at 2 GHz"
    expect_equal [osc::magnitude $table zm] [osc::column $table zm] "real column passes through"
    expect_error "*complex*" {osc::column $table zd}
}

case "unknown column names the ones present" {
    set table [osc::read_table [format_case good.dat]]
    expect_error "no column ivdd*time vd*" {osc::column $table ivdd}
}

# BAD FILES

foreach {label file pattern} {
    "missing file" no_such_file.dat "*no such file*"
    "empty file" empty.dat "*empty file*"
    "blank lines only" blank.dat "*empty file*"
    "header only" header_only.dat "*no data rows*"
    "no header" no_header.dat "*not a header*"
    "garbled number" garbled.dat "*line 3*not a number*"
    "word in a number field" word.dat "*line 3*not a number*"
    "nan" nan.dat "*not a number*"
    "infinity" inf.dat "*not a number*"
    "hexadecimal" hex.dat "*not a number*"
    "overflow" overflow.dat "*not a number*"
    "ragged row" ragged.dat "*line 3 has 1 fields, header has 2*"
    "row too long" long_row.dat "*line 3 has 3 fields*"
    "time going back" backwards.dat "*time is not strictly increasing*"
    "repeated time" repeated.dat "*time is not strictly increasing*"
    "frequency going back" unsorted_frequency.dat "*frequency is not strictly increasing*"
    "one scale per vector" two_scales.dat "*duplicate column time*wr_singlescale*"
} {
    case "rejects $label" [list expect_error $pattern [list osc::read_table [format_case $file]]]
}

case "rejects a folder" {
    expect_error "*not a readable file*" {osc::read_table $::cases_folder}
}

case "time table has no complex pairs" {
    set path [file join [scratch] doubled.dat]
    cases::write_text $path " time            vd              vd             \n 0.0  1.0  1.0 \n 1.0  2.0  2.0 \n"
    expect_error "*duplicate column vd*" {osc::read_table $path}
}

case "a scale written again is dropped only when asked and equal" {
    set folder [scratch]
    set path [file join $folder again.dat]
    cases::write_text $path " frequency       vn              frequency       vx             \n 1.00000000e+06  2.00000000e-09  1.00000000e+06  3.00000000e-09 \n 2.00000000e+06  1.00000000e-09  2.00000000e+06  4.00000000e-09 \n"
    expect_error "*duplicate column frequency*" {osc::read_table $path}
    set table [osc::read_table $path 1]
    expect_equal [dict keys $table] {frequency vn vx} "columns"
    expect_within [lindex [osc::column $table vx] 1] 4e-9 0 "vx row 2"
    cases::write_text $path [string map {"2.00000000e+06  4.0" "2.50000000e+06  4.0"} [read [open $path]]]
    expect_error "*second frequency column differs*" {osc::read_table $path 1}
}
