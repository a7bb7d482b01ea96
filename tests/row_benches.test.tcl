source [file join [file dirname [info script]] lib.tcl]
set runs [file join $root build tests benches row_benches]

# The stand-in rows are straight-line inverters, resistors and switches, so that the figures follow by hand.

# SNM
# The curves of tests/snm_square.test.tcl's hand case, with the lobes of 410 mV and 310 mV, as
# inverters behind 1 kOhm, and the same with the curves exchanged. The 1 mOhm forcing resistor moves
# the forced node by 1 uV at most.
set lobes {low_lobe_mv %.1f high_lobe_mv %.1f hold_snm_mv %.1f}
gives row_benches/snm_hand "low_lobe_mv = 410.0\nhigh_lobe_mv = 310.0\nhold_snm_mv = 310.0" {bench snm row_benches/snm_hand $lobes}
gives row_benches/snm_square_on_the_deck_curves "square_low_lobe_mv = 410.0\nsquare_high_lobe_mv = 310.0\nsnm_square_mv = 310.0\nsnm_method_difference_mv = 0.0" {
    set folder [file join $runs snm_hand]
    exec python3 [file join $root scripts snm_square.py] [file join $folder forced_w.txt] [file join $folder forced_wb.txt] \
        --compare [file join $folder run.log]
}
gives row_benches/snm_mirrored "low_lobe_mv = 310.0\nhigh_lobe_mv = 410.0\nhold_snm_mv = 310.0" {bench snm row_benches/snm_mirror $lobes}

# WRITE
# A latch of inverters behind 10 kOhm with 100 Ohm access switches takes all four writes. With W held
# at VDD through 10 Ohm, both writes of 0 fail and both writes of 1 land.
gives row_benches/write_working "failed_writes = 0" {bench write row_benches/write_working {failed_writes %d}}
gives row_benches/write_stuck "failed_writes = 2" {bench write row_benches/write_stuck {failed_writes %d}}

# READ
# Inverters behind 100 Ohm with 1 kOhm access switches. When one node's low level is 50 mV, its
# bitline settles there and its read gives 950 mV against 1000 mV for the other read. The smaller
# comes second in the first case and first in the second.
set reads {split_stored_0_mv %.1f split_stored_1_mv %.1f bitline_split_mv %.1f read_flips %d}
gives row_benches/read_second_smaller "split_stored_0_mv = 1000.0\nsplit_stored_1_mv = 950.0\nbitline_split_mv = 950.0\nread_flips = 0" {
    bench read row_benches/read_low_wb $reads
}
gives row_benches/read_first_smaller "split_stored_0_mv = 950.0\nsplit_stored_1_mv = 1000.0\nbitline_split_mv = 950.0\nread_flips = 0" {
    bench read row_benches/read_low_w $reads
}

# W's inverter is 100 kOhm against a 10 kOhm access switch, so the precharged bitline lifts W to
# 0.91 V and the read of 0 flips the latch. The read of 1 keeps it.
gives row_benches/read_flip "read_flips = 1" {bench read row_benches/read_flip {read_flips %d}}

# DRIVE
# Sixteen stand-in rows on an ideal EN driver. A plate follows its input through R onto the bench's
# 20.8 fF once the 100 ps ramp T of IN or EN has begun. For t after the ramp its distance from VDD is
# VDD tau / T (exp(T / tau) - 1) exp(-t / tau). With 100 kOhm, tau = 2.08 ns, the distance is
# 242.156 mV at 3 ns and 0.756 mV at 15 ns, so 16 x 241.400 mV / 1 V = 3.862 LSB. With 50 kOhm,
# tau = 1.04 ns, it is 58.651 mV at 3 ns and 0.001 mV at 15 ns, 0.938 LSB. The plate of the other
# weight is held at VSS through 10 Ohm. The slow plate is BP with W = 1 in the first case and BPR with
# TH = 0 in the second.
set plates {top_settle_error_lsb %.3f ref_settle_error_lsb %.3f settle_error_lsb %.3f}
gives row_benches/drive_top_slow "top_settle_error_lsb = 3.862\nref_settle_error_lsb = 0.938\nsettle_error_lsb = 3.862" {
    bench drive row_benches/drive_top_slow $plates
}
gives row_benches/drive_ref_slow "top_settle_error_lsb = 0.938\nref_settle_error_lsb = 3.862\nsettle_error_lsb = 3.862" {
    bench drive row_benches/drive_ref_slow $plates
}

# The worst row is taken whichever rows are slow. BP takes 100 kOhm in the mirrored rows 4 to 11 and
# 50 kOhm in the others in the first case, and the other way round in the second. BPR takes 50 kOhm.
gives row_benches/drive_mirror_slow "top_settle_error_lsb = 3.862\nref_settle_error_lsb = 0.938\nsettle_error_lsb = 3.862" {
    bench drive row_benches/drive_mirror_slow $plates
}
gives row_benches/drive_plain_slow "top_settle_error_lsb = 3.862\nref_settle_error_lsb = 0.938\nsettle_error_lsb = 3.862" {
    bench drive row_benches/drive_plain_slow $plates
}

# ENERGY
# Stand-in rows whose plates charge from the row's supply through 10 kOhm switches, with 8 kOhm from
# IN to VSS and 18 kOhm from EN through a switch that TH closes. Each 20.8 fF plate charged to 1 V
# takes 20.8 fJ from the supply, so the lone row's supply gives 41.6 fJ. Its IN source drives 10 kOhm
# and its EN source 20 kOhm, and the square of the pulse integrates to 15.967 ns V2, so 1596.7 fJ and
# 798.3 fJ. The stand-in EN driver draws the line's current from its supply. With TH = 1 the line
# carries sixteen loads of 18001 Ohm, 1125.06 Ohm, for a pulse of 16 ns V, so 14221.4 fJ, and with
# TH = 0 none.
set energies {
    row_energy_fj %.1f row_supply_energy_fj %.1f row_in_energy_fj %.1f row_en_energy_fj %.1f
    en_driver_units_energy_fj %.1f en_driver_energy_fj %.1f
}
gives row_benches/drive_energy [join {
    "row_energy_fj = 2436.6" "row_supply_energy_fj = 41.6" "row_in_energy_fj = 1596.7" "row_en_energy_fj = 798.3"
    "en_driver_units_energy_fj = 14221.4" "en_driver_energy_fj = 0.0"
} \n] {bench drive row_benches/drive_energy $energies}


# A stand-in without the EN driver, and one whose EN driver is never closed, stop ngspice.
refuses row_benches/drive_no_driver "*unknown subckt: xdriver*" {bench drive row_benches/drive_no_driver $energies}
refuses row_benches/drive_unterminated "*Mismatch of .subckt*" {bench drive row_benches/drive_unterminated $energies}

puts done
