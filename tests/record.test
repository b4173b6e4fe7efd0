#------------------------------------------------------------------------------
# record.test  reading records, columns and windows
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] setup.tcl]

#---- a record written by ngspice

set record [meas::read_record [case rc_step.dat]]

test record-1.1 {reads the column names of an ngspice record} -body {
    dict get $record names
} -result {time v(out) v(src)}

test record-1.2 {every column holds every row} -body {
    lmap name [dict get $record names] {llength [meas::column $record $name]}
} -result {516 516 516}

test record-1.3 {column names match in any case} -body {
    lindex [meas::column $record V(SRC)] end
} -result 1.80000000e+00

test record-1.4 {the first column is time} -body {
    lrange [meas::times $record] 0 1
} -result {0.00000000e+00 2.00000000e-11}

test record-1.5 {an unknown column names itself and the columns there are} -body {
    meas::column $record v(vout)
} -returnCodes error -match glob -result {column: no column "v(vout)" in */rc_step.dat (columns: time v(out) v(src))}

#---- missing and garbled records

test record-2.1 {a missing record fails} -body {
    meas::read_record [case missing.dat]
} -returnCodes error -match glob -result {read_record: no such file: */missing.dat}

test record-2.2 {an empty record fails} -body {
    meas::read_record [case empty.dat]
} -returnCodes error -match glob -result {read_record: */empty.dat is empty}

test record-2.3 {a header without rows fails} -body {
    meas::read_record [case header_only.dat]
} -returnCodes error -match glob -result {read_record: */header_only.dat has no data rows}

test record-2.4 {rows without a header fail} -body {
    meas::read_record [case no_header.dat]
} -returnCodes error -match glob -result {read_record: */no_header.dat line 1 holds numbers, not column names *}

test record-2.5 {a field that is not a number names its line and field} -body {
    meas::read_record [case garbled_number.dat]
} -returnCodes error -match glob -result {read_record: */garbled_number.dat line 4 field 3 is not a number: "1.6O00000000e+00"}

test record-2.6 {nan is not a number} -body {
    meas::read_record [case garbled_nan.dat]
} -returnCodes error -match glob -result {read_record: */garbled_nan.dat line 3 field 2 is not a number: "nan"}

test record-2.7 {a cut row fails} -body {
    meas::read_record [case garbled_short.dat]
} -returnCodes error -match glob -result {read_record: */garbled_short.dat line 5 has 2 fields, the header has 3}

test record-2.8 {a row with an extra field fails} -body {
    meas::read_record [case garbled_long.dat]
} -returnCodes error -match glob -result {read_record: */garbled_long.dat line 5 has 4 fields, the header has 3}

test record-2.9 {time that goes back names its line} -body {
    meas::read_record [case garbled_time.dat]
} -returnCodes error -match glob -result {read_record: */garbled_time.dat line 6: time 2.5000000000e-10 goes back (previous 3.0000000000e-10)}

test record-2.10 {a repeated time keeps the later row, as ngspice writes after a breakpoint} -body {
    set record [meas::read_record [case repeated_time.dat]]
    list [meas::times $record] [meas::column $record v(a)] [meas::column $record v(b)]
} -result {{0.0000000000e+00 1.0000000000e-10 2.0000000000e-10 3.0000000000e-10} {0.0000000000e+00 1.0000000000e-01 2.0000000000e-01 4.0000000000e-01} {1.8000000000e+00 1.7000000000e+00 1.6000000000e+00 1.4000000000e+00}}

#---- interpolation and windows

set times  {0.0 1.0 3.0 4.0}
set values {0.0 2.0 6.0 4.0}

test record-3.1 {values are interpolated between samples} -body {
    list [meas::value_at $times $values 0.5] [meas::value_at $times $values 3.5] \
         [meas::value_at $times $values 4.0]
} -result {1.0 5.0 4.0}

test record-3.2 {a time outside the record fails} -body {
    meas::value_at $times $values 4.5
} -returnCodes error -result {value_at: time 4.5 lies outside the record (0.0 to 4.0)}

test record-3.3 {a window gets interpolated ends} -body {
    meas::window $times $values 0.5 3.5
} -result {{0.5 1.0 3.0 3.5} {1.0 2.0 6.0 5.0}}

test record-3.4 {a window past the end of the record fails} -body {
    meas::window $times $values 1.0 5.0
} -returnCodes error -result {window: 1.0 to 5.0 runs outside the record (0.0 to 4.0)}

test record-3.5 {a window between two samples is empty} -body {
    meas::window $times $values 1.5 2.5
} -returnCodes error -result {window: no sample between 1.5 and 2.5}

test record-3.6 {a window that ends before it starts is empty} -body {
    meas::window $times $values 3.0 1.0
} -returnCodes error -result {window: no sample between 3.0 and 1.0}

cleanupTests
