package ifneeded mast 0.1 [list apply {dir {
    foreach file {util char quality size release vbn sdi bias layout loop drive startup thd swing qf trim bench mc crossings} {
        set path [file join $dir $file.tcl]
        if {[file exists $path]} {source $path}
    }
    package provide mast 0.1
}} $dir]
