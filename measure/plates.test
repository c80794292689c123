package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [info script]] plates.tcl]

set netlist {
* extracted
X0 c1 vss sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X1 c2 vss sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X2 dummy vss sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
C0 c1 vss 190.0f
C1 vss c2 189.5f
C2 c1 c2 0.75f
C3 node vss 5f
}

test plates-1 "wiring per plate, with the coupling counted on both" -body {
    set result [plates::read $netlist]
    list [format %.2f [expr {[dict get $result wiring c1] * 1e15}]] \
        [format %.2f [expr {[dict get $result wiring c2] * 1e15}]] \
        [format %.2f [expr {[dict get $result coupling] * 1e15}]]
} -result {190.75 190.25 0.75}

test plates-2 "difference keeps its sign, c1 minus c2" -body {
    set high [plates::read $netlist]
    set swapped [string map {"C0 c1 vss 190.0f" "C0 c1 vss 189.0f"} $netlist]
    set low [plates::read $swapped]
    list [format %.2f [expr {[dict get $high difference] * 1e15}]] \
        [format %.2f [expr {[dict get $low difference] * 1e15}]]
} -result {0.50 -0.50}

test plates-3 "units and area count only the two plates" -body {
    set result [plates::read $netlist]
    list [dict get $result units] [format %.2f [dict get $result area c1]]
} -result {{c1 1 c2 1} 243.36}

test plates-4 "continuation lines are joined" -body {
    set folded [string map {"C1 vss c2 189.5f" "C1 vss c2\n+ 189.5f"} $netlist]
    format %.2f [expr {[dict get [plates::read $folded] wiring c2] * 1e15}]
} -result 190.25

test plates-5 "prefixes p and a are read" -body {
    list [plates::farads 2p] [plates::farads 500a] [plates::farads 1e-15]
} -result {2e-12 5e-16 1e-15}

test plates-6 "a garbled value fails" -body {
    plates::read [string map {"190.0f" "19o.0f"} $netlist]
} -returnCodes error -match glob -result "cannot read the value*"

test plates-7 "a plate without a unit fails" -body {
    plates::read [string map {"X1 c2 vss" "X1 c3 vss"} $netlist]
} -returnCodes error -result "no capacitor unit on c2"

test plates-8 "a short capacitor line fails" -body {
    plates::read "$netlist\nC9 c1 vss\n"
} -returnCodes error -match glob -result "short capacitor line*"

test plates-9 "an empty netlist fails" -body {
    plates::read ""
} -returnCodes error -result "no capacitor unit on c1"

cleanupTests
