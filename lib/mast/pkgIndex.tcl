package ifneeded mast 0.1 [list apply {dir {
    foreach file {util char quality size release sdi bias layout loop startup bench} {
        set path [file join $dir $file.tcl]
        if {[file exists $path]} {source $path}
    }
    package provide mast 0.1
}} $dir]
