# STA_READ_ settings and the pocv mode, sourced first by sta_read.tcl and sta_check.tcl

proc setting {name} {
  if {![info exists ::env(STA_READ_$name)]} {
    error "STA_READ_$name is not set"
  }
  return $::env(STA_READ_$name)
}

# The mode is set before anything is read. OpenSTA 3.1.0 crashed with a
# segmentation fault when sta_pocv_mode changed after a timing update.
set sta_pocv_mode [setting MODE]
set sta_pocv_quantile [setting QUANTILE]
puts "sta_read mode $sta_pocv_mode quantile $sta_pocv_quantile"
