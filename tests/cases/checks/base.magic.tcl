set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set out [file join $root tests cases checks]
set work [file join $root build base_cases]
file mkdir $work
lappend auto_path [file join $root lib]
package require stenmag
addpath [file join $root tech sky130 leaf]
addpath [file join $root build mag]

# CIRCUITS
set circuits {
    base_diffpair {
        params {device nfet_01v8 w 0.42 l 0.15 units 2 fingers 2 pattern ABBA dummies 1 ring p}
        netlist {
            .subckt base_diffpair DA DB GA GB S VSS
            XA1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XA2 DA GA S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XA3 DA GA S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XA4 DA GA S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XB1 DB GB S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XB2 DB GB S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XB3 DB GB S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XB4 DB GB S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            .ends
        }
    }
    base_crosspair {
        params {device pfet_01v8 w 0.42 l 0.15 units 2 fingers 2 pattern ABBA dummies 1 ring n}
        netlist {
            .subckt base_crosspair A B S VDD
            XA1 A B S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
            XA2 A B S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
            XA3 A B S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
            XA4 A B S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
            XB1 B A S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
            XB2 B A S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
            XB3 B A S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
            XB4 B A S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
            .ends
        }
    }
    base_mirror {
        params {device nfet_01v8 w 0.42 l 0.15 units {1 2} fingers 2 pattern ABBA dummies 1 ring none}
        netlist {
            .subckt base_mirror REF OUT VSS
            XA1 REF REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XA2 REF REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XB1 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XB2 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XB3 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XB4 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            .ends
        }
    }
    base_switch {
        params {wn 0.42 wp 0.42 l 0.15 dummies 1 ring none}
        netlist {
            .subckt base_switch IN OUT EN ENB VDD VSS
            XND1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XN1 X IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XN2 OUT EN X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XND2 OUT VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XPD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
            XP1 X IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
            XP2 OUT ENB X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
            XPD2 OUT VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
            .ends
        }
    }
    base_mimarray {
        params {device cap_mim_m3_1 w 3.0 l 3.0 groups {A 4 B 4} rows 4 columns 2 placement cc row_pitch 6.46 dummies 1 ring none}
        netlist {
            .subckt base_mimarray TA TB A_R0 B_R0 A_R1 B_R1 A_R2 B_R2 A_R3 B_R3 VSS
            XCA0 TA A_R0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
            XCB0 TB B_R0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
            XCA1 TA A_R1 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
            XCB1 TB B_R1 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
            XCA2 TA A_R2 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
            XCB2 TB B_R2 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
            XCA3 TA A_R3 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
            XCB3 TB B_R3 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
            .ends
        }
    }
    base_break {
        params {wn 0.42 wp 0.42 l 0.15 dummies 1 ring none}
        netlist {
            .subckt base_break IN OUT EN X Z VSS
            XND1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XN1 X IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XN2 OUT EN Z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            XND2 OUT VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
            .ends
        }
    }
}

# BUILD AND REWRITE
# Sized leaves at the base size are the base leaves, so the cases name the kit's leaves and no folder.
set status 0
if {[catch {
    # STENMAG_BASE names the cells to write; all of them when it is unset.
    set wanted [expr {[info exists env(STENMAG_BASE)] ? $env(STENMAG_BASE) : [dict keys $circuits]}]
    dict for {cellname circuit} $circuits {
        if {$cellname ni $wanted} {
            continue
        }
        set subckt [file join $work $cellname.spice]
        set fd [open $subckt w]
        puts $fd [string trim [join [lmap line [split [dict get $circuit netlist] \n] {string trim $line}] \n]]
        close $fd
        set primitive [dict get {base_diffpair diffpair base_crosspair crosspair base_mirror mirror base_switch switch base_break switch base_mimarray mimarray} $cellname]
        stenmag::primitive $primitive $cellname [dict get $circuit params] $subckt
        set fd [open [file join $root build mag $cellname.mag]]
        set text [read $fd]
        close $fd
        regsub -all -line {^(use \S+?)_w0p42_l0p15 } $text {\1 } text
        regsub -all -line {^(use \S+\s+\S+) \S+$} $text {\1} text
        regsub -line {^timestamp \d+$} $text {timestamp 0} text
        regsub -all -line {^<< checkpaint >>\n(rect .*\n)+} $text {} text
        set fd [open [file join $out $cellname.mag] w]
        puts -nonewline $fd $text
        close $fd
    }
} problem]} {
    puts stderr "error: $problem"
    set status 1
}
exit $status
