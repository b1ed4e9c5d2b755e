# the kit's technology LEF, then the site and every cell of the library
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef build/lef/dovetail_site.lef
foreach lef [lsort [glob build/lef/dovetail_*.lef]] {
    if {$lef ne "build/lef/dovetail_site.lef"} {
        read_lef $lef
    }
}
