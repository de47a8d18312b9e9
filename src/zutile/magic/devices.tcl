# Generate thick-oxide MOSFETs with the kit's Magic device generators (requirement R1.1).
# Sourced by zutile.devices after it sets ::zt_jobs to a list of
#   {key model w l nf outfile}
# Each device is drawn with no guard ring, no Via1 or Metal2 and no gate contact rows
# (viasrc/viadrn/viagate 0, topc/botc 0): a lone device with Metal2 breaks M2.d, and the
# cell generator draws its own gate contacts. The device is flattened and written as GDS.

foreach job $::zt_jobs {
    lassign $job key model w l nf outfile
    set p [sg13g2::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p m 1
    foreach k {viasrc viadrn viagate guard topc botc} {
        dict set p $k 0
    }
    cellname create zt_gen_$key
    load zt_gen_$key
    box 0 0 0 0
    if {[catch {magic::gencell sg13g2::$model zt_dev_$key {*}$p} err]} {
        puts stderr "ZT_ERROR gencell $model w=$w l=$l nf=$nf: $err"
        quit -noprompt
    }
    select top cell
    flatten zt_flat_$key
    load zt_flat_$key
    gds write $outfile
    puts stdout "ZT_WROTE $outfile"
}
puts stdout "ZT_DONE"
quit -noprompt
