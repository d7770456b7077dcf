# build/lef/tia10.lef from build/tia10.gds, ports from the labels of the top cell
set gds build/tia10.gds
set lef build/lef/tia10.lef
set header "# tia10 abstract, written by layout/tia10/write_lef.tcl (Magic lef write -hide) from build/tia10.gds; make lef"

proc fail {message} {
    puts stderr "write_lef.tcl: $message"
    exit 1
}

if {![file readable $gds]} {
    fail "$gds is missing; make it with make layout"
}
file mkdir [file dirname $lef]
file delete -force $lef

gds readonly true
gds read $gds
if {[lsearch [cellname list allcells] tia10] < 0} {
    fail "$gds has no cell tia10"
}
load tia10
select top cell
port makeall
select clear

foreach {name use direction} {in signal input out signal output ref signal output vdd power inout vss ground inout} {
    if {[catch {port $name index}] || [port $name index] eq ""} {
        fail "$gds has no label for port $name in cell tia10"
    }
    port $name use $use
    port $name class $direction
}

set part $lef.part
lef write $part -hide
if {![file exists $part]} {
    fail "magic wrote no $part"
}
set source [open $part r]
set body [read $source]
close $source
set target [open $lef w]
puts $target $header
puts -nonewline $target $body
close $target
file delete $part
quit -noprompt
