proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc env_required {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
  return $::env($name)
}

proc require_file {path} {
  if {![file isfile $path]} {
    error "missing file $path"
  }
  return $path
}

proc count_from_env {name default} {
  set value [env_or $name $default]
  if {![string is integer -strict $value] || $value < 1} {
    error "$name must be a positive whole number, not '$value'"
  }
  return $value
}

proc gcd {a b} {
  while {$b != 0} {
    lassign [list $b [expr {$a % $b}]] a b
  }
  return $a
}

proc lcm {a b} {
  return [expr {$a / [gcd $a $b] * $b}]
}

proc microns {dbu} {
  return [format %.3f [expr {$dbu / 1000.0}]]
}

proc signal_mterms {master} {
  set terms {}
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] ni {POWER GROUND}} {
      lappend terms $mterm
    }
  }
  return $terms
}

proc flipped {orient} {
  return [dict get {R0 MY MX R180} $orient]
}

# Track pitches
# The platform file is sourced once with make_tracks stubbed out, to learn the pitches
# before there is a die to make tracks on.
proc track_pitches {tracks_tcl dbu} {
  set ::recorded_tracks {}
  rename make_tracks real_make_tracks
  proc make_tracks {args} {
    if {[llength $args] % 2 == 0} {
      error "make_tracks without a layer is not supported here: $args"
    }
    set options [lrange $args 1 end]
    dict set ::recorded_tracks [lindex $args 0] $options
  }
  set code [catch {source $tracks_tcl} message]
  rename make_tracks {}
  rename real_make_tracks make_tracks
  if {$code} {
    error "reading $tracks_tcl: $message"
  }
  set pitches {}
  dict for {layer options} $::recorded_tracks {
    foreach axis {x y} {
      if {![dict exists $options -${axis}_pitch]} {
        error "$tracks_tcl gives $layer no -${axis}_pitch"
      }
      dict set pitches $layer $axis [expr {round([dict get $options -${axis}_pitch] * $dbu)}]
    }
  }
  return $pitches
}

proc parse_statistics {log} {
  set statistics {}
  foreach {- name value} [regexp -all -inline -line {^#(\w+)[^=\n]*=\s*(\d+)\s*$} $log] {
    dict set statistics $name $value
  }
  return $statistics
}

proc main {} {
  set lef_dir [env_or LEF_DIR lef]
  set out_dir [file normalize [env_or OUT_DIR build/pin_access]]
  set kit_lef [file join [env_required PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell lef]
  set tech_lef [require_file [env_or TECH_LEF [file join $kit_lef sg13g2_tech.lef]]]
  set cell_lef [require_file [env_or CELL_LEF [file join $kit_lef sg13g2_stdcell.lef]]]
  set tracks_tcl [require_file [env_or TRACKS_TCL [file join [env_required FLOW_HOME] platforms ihp-sg13g2 make_tracks.tcl]]]
  set site_name CoreSite
  set bottom_layer Metal2
  set top_layer Metal5
  set margin_sites 20
  set margin_rows 3

  puts "pin_access: OpenROAD [ord::openroad_version]"
  puts "pin_access: LEF_DIR $lef_dir"
  puts "pin_access: tech LEF $tech_lef"
  puts "pin_access: kit cell LEF $cell_lef"
  puts "pin_access: tracks $tracks_tcl"
  puts "pin_access: OUT_DIR $out_dir"
  file mkdir $out_dir
  set_thread_count 1
  set start [clock milliseconds]

  # Libraries
  read_lef $tech_lef
  read_lef $cell_lef
  set db [ord::get_db]
  set lef_files [lsort [glob -nocomplain -directory $lef_dir *.lef]]
  if {$lef_files eq {}} {
    error "no LEF files in $lef_dir"
  }
  set cells {}
  foreach path $lef_files {
    set known [$db getLibs]
    read_lef $path
    foreach lib [$db getLibs] {
      if {$lib ni $known} {
        foreach master [$lib getMasters] {
          if {[dict exists $cells [$master getName]]} {
            error "[$master getName] is defined twice in $lef_dir"
          }
          dict set cells [$master getName] $master
        }
      }
    }
  }
  if {[dict size $cells] == 0} {
    error "no macros in the LEF files of $lef_dir"
  }
  set cells [dict create {*}[lsort -stride 2 -index 0 $cells]]
  puts "pin_access: cells [dict keys $cells]"

  # Cell checks
  set site NULL
  foreach lib [$db getLibs] {
    if {$site eq "NULL"} {
      set site [$lib findSite $site_name]
    }
  }
  if {$site eq "NULL"} {
    error "site $site_name not found in $cell_lef"
  }
  set site_width [$site getWidth]
  set row_height [$site getHeight]
  set tech [$db getTech]
  set pin_level 1
  dict for {name master} $cells {
    if {[$master getHeight] != $row_height || [$master getWidth] % $site_width != 0} {
      error "$name is [microns [$master getWidth]] x [microns [$master getHeight]] um,\
             not a whole number of $site_name sites"
    }
    if {[signal_mterms $master] eq {}} {
      error "$name has no signal pin"
    }
    foreach mterm [signal_mterms $master] {
      if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [$mterm getName]]} {
        error "pin [$mterm getName] of $name is not a plain Verilog name"
      }
      foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
          set layer [$box getTechLayer]
          if {$layer ne "NULL" && [$layer getType] eq "ROUTING"} {
            set pin_level [expr {max($pin_level, [$layer getRoutingLevel])}]
          }
        }
      }
    }
  }

  # Offset periods
  # The router shares access points between instances of one master and orientation whose
  # origins sit at the same offset to the preferred tracks of the pin layers and the layer
  # above, so the plan puts every cell at each of those offsets.
  set pitches [track_pitches $tracks_tcl [$tech getDbUnitsPerMicron]]
  set x_period 1
  set y_period 1
  foreach layer [$tech getLayers] {
    if {[$layer getType] ne "ROUTING" || [$layer getRoutingLevel] > $pin_level + 1} {
      continue
    }
    set name [$layer getName]
    if {![dict exists $pitches $name]} {
      error "$tracks_tcl makes no tracks on $name"
    }
    if {[$layer getDirection] eq "VERTICAL"} {
      set pitch [dict get $pitches $name x]
      set x_period [lcm $x_period [expr {$pitch / [gcd $pitch $site_width]}]]
    } else {
      set pitch [dict get $pitches $name y]
      set y_period [lcm $y_period [expr {$pitch / [gcd $pitch $row_height]}]]
    }
  }
  set rows [count_from_env ROWS $y_period]
  puts "pin_access: track offsets repeat every $x_period sites and $y_period rows; placing $rows rows"

  # Placement plan
  # Each row holds every cell at each x offset, once in the row's orientation and once flipped,
  # with empty sites before an instance where its offset needs them.
  set plan {}
  set plan_width 0
  for {set row 0} {$row < $rows} {incr row} {
    set cursor 0
    set index 0
    for {set copy 0} {$copy < 2 * $x_period} {incr copy} {
      set offset [expr {$copy % $x_period}]
      set flip [expr {$copy >= $x_period}]
      dict for {name master} $cells {
        while {($margin_sites + $cursor) % $x_period != $offset} {
          incr cursor
        }
        lappend plan [list u_${row}_$index $name $row $cursor $flip]
        incr cursor [expr {[$master getWidth] / $site_width}]
        incr index
      }
    }
    set plan_width [expr {max($plan_width, $cursor)}]
  }

  # Netlist
  # Every signal pin gets a net of its own; a net with one pin is enough for pin access.
  set netlist [file join $out_dir block.v]
  set file [open $netlist w]
  puts $file "module pin_access_block ();"
  set body {}
  foreach entry $plan {
    lassign $entry instance name
    set connections {}
    foreach mterm [signal_mterms [dict get $cells $name]] {
      set net ${instance}_[$mterm getName]
      puts $file "  wire $net;"
      lappend connections ".[$mterm getName]($net)"
    }
    lappend body "  $name $instance ([join $connections {, }]);"
  }
  puts $file [join $body \n]
  puts $file endmodule
  close $file
  read_verilog $netlist
  link_design pin_access_block

  # Masters from LEF_DIR
  # A macro that the kit's library also defines links to the kit's copy, so the instance is
  # moved onto the LEF_DIR master to test that view and not the kit's.
  set block [ord::get_db_block]
  set moved 0
  foreach entry $plan {
    lassign $entry instance name
    set inst [$block findInst $instance]
    set master [dict get $cells $name]
    if {[$inst getMaster] ne $master} {
      if {![$inst swapMaster $master]} {
        error "could not move $instance onto the $name of $lef_dir"
      }
      incr moved
    }
  }
  if {$moved > 0} {
    puts "pin_access: $moved instances moved from the kit's masters onto those of LEF_DIR"
  }

  # Floorplan
  set core_width [expr {$plan_width * $site_width}]
  set core_height [expr {$rows * $row_height}]
  set core_x [expr {$margin_sites * $site_width}]
  set core_y [expr {$margin_rows * $row_height}]
  set core [list [microns $core_x] [microns $core_y] \
    [microns [expr {$core_x + $core_width}]] [microns [expr {$core_y + $core_height}]]]
  set die [list 0 0 [microns [expr {2 * $core_x + $core_width}]] \
    [microns [expr {2 * $core_y + $core_height}]]]
  initialize_floorplan -die_area $die -core_area $core -site $site_name
  source $tracks_tcl
  set_routing_layers -signal $bottom_layer-$top_layer
  set block_rows [$block getRows]
  if {[llength $block_rows] != $rows} {
    error "floorplan made [llength $block_rows] rows, the plan needs $rows"
  }

  # Placement
  set row_orient {}
  foreach block_row $block_rows {
    lassign [$block_row getOrigin] x y
    dict set row_orient [expr {($y - $core_y) / $row_height}] [$block_row getOrient]
  }
  foreach entry $plan {
    lassign $entry instance name row site flip
    set master [dict get $cells $name]
    set orient [dict get $row_orient $row]
    if {$flip && [$master getSymmetryY]} {
      set orient [flipped $orient]
    }
    set x [microns [expr {$core_x + $site * $site_width}]]
    set y [microns [expr {$core_y + $row * $row_height}]]
    place_inst -name $instance -location [list $x $y] -orientation $orient -status FIRM
  }
  check_placement
  write_def [file join $out_dir block.def]
  puts "pin_access: placed [llength $plan] instances of [dict size $cells] cells in $rows rows"

  # Pin access passes
  # The router names every instance pin it finds no access point for and stops. Those pins are
  # taken off their nets and the pass is repeated, so that the last pass gives the access points
  # of all other pins; the router skips a pin without a net.
  set signal_pins 0
  foreach entry $plan {
    incr signal_pins [llength [signal_mterms [dict get $cells [lindex $entry 1]]]]
  }
  set no_access {}
  set passes 0
  while {1} {
    incr passes
    if {$passes > $signal_pins + 1} {
      error "pin access still failing after $signal_pins passes"
    }
    set pass_start [clock milliseconds]
    set code [catch {tee -variable log {pin_access -verbose 1}} message]
    set seconds [expr {([clock milliseconds] - $pass_start) / 1000.0}]
    if {$code == 0} {
      if {![regexp {DRT-0166\] Complete pin access} $log]} {
        error "pin access returned without its completion message"
      }
      puts "pin_access: pass $passes complete, $seconds s"
      break
    }
    set misses [regexp -all -inline {No access point for (\S+)/(\S+) \((\S+)\)\.} $log]
    if {![string match *DRT-0073* $message] || $misses eq {}} {
      error "pin access stopped in pass $passes without naming a pin: $message"
    }
    set count 0
    foreach {- instance pin name} $misses {
      set inst [$block findInst $instance]
      if {$inst eq "NULL" || [[$inst getMaster] getName] ne $name} {
        error "pin access named $instance/$pin ($name), which is not in the block"
      }
      set iterm [$inst findITerm $pin]
      if {$iterm eq "NULL" || [$iterm getNet] eq "NULL"} {
        error "pin access named $instance/$pin again after it was taken off its net"
      }
      $iterm disconnect
      dict lappend no_access $name/$pin $instance
      incr count
    }
    puts "pin_access: pass $passes stopped at $count pins without access, $seconds s"
  }
  set statistics [parse_statistics $log]
  foreach name {scanned unique stdCellPinCnt stdCellPinNoAp stdCellValidViaAp stdCellValidPlanarAp} {
    if {![dict exists $statistics $name]} {
      error "no #$name in the log of the last pass"
    }
  }
  if {[dict get $statistics stdCellPinNoAp] != 0} {
    error "the last pass counts [dict get $statistics stdCellPinNoAp] pins without access yet named none"
  }

  # Access points per pin
  set access_points {}
  foreach point [$block getAccessPoints] {
    set mpin [$point getMPin]
    if {$mpin ne "NULL"} {
      set mterm [$mpin getMTerm]
      dict incr access_points [[$mterm getMaster] getName]/[$mterm getName]
    }
  }
  set instances {}
  set accessed {}
  foreach entry $plan {
    lassign $entry instance name
    foreach iterm [[$block findInst $instance] getITerms] {
      if {[$iterm getSigType] in {POWER GROUND}} {
        continue
      }
      set key $name/[[$iterm getMTerm] getName]
      dict incr instances $key
      if {[$iterm getNet] ne "NULL" && [llength [$iterm getPrefAccessPoints]] > 0} {
        dict incr accessed $key
      }
    }
  }

  # Report
  set report [file join $out_dir pin_access.tsv]
  set file [open $report w]
  puts $file [join {cell pin instances accessed no_access access_points result} \t]
  puts [format "%-18s %-6s %9s %8s %9s %13s  %s" cell pin instances accessed no_access access_points result]
  set failures 0
  dict for {name master} $cells {
    foreach mterm [signal_mterms $master] {
      set key $name/[$mterm getName]
      set total [dict get $instances $key]
      set found [expr {[dict exists $accessed $key] ? [dict get $accessed $key] : 0}]
      set missing [expr {[dict exists $no_access $key] ? [llength [dict get $no_access $key]] : 0}]
      set points [expr {[dict exists $access_points $key] ? [dict get $access_points $key] : 0}]
      set result [expr {$missing == 0 && $found == $total ? "PASS" : "FAIL"}]
      if {$result eq "FAIL"} {
        incr failures
      }
      puts $file [join [list $name [$mterm getName] $total $found $missing $points $result] \t]
      puts [format "%-18s %-6s %9d %8d %9d %13d  %s" $name [$mterm getName] $total $found $missing $points $result]
    }
  }
  close $file

  # Offsets without access
  dict for {key missing} $no_access {
    set offsets {}
    foreach instance $missing {
      set inst [$block findInst $instance]
      lassign [$inst getLocation] x y
      set row [expr {($y - $core_y) / $row_height}]
      dict lappend offsets "row $row [$inst getOrient]" [expr {($x / $site_width) % $x_period}]
    }
    if {[llength $missing] == [dict get $instances $key]} {
      puts "pin_access: no access on $key in any of its [llength $missing] placements"
      continue
    }
    puts "pin_access: no access on $key"
    foreach place [lsort -dictionary [dict keys $offsets]] {
      puts "  $place, site index mod $x_period: [lsort -integer -unique [dict get $offsets $place]]"
    }
  }

  set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
  puts "pin_access: [dict get $statistics scanned] instances, [dict get $statistics unique] unique,\
        [dict get $statistics stdCellPinCnt] pins in the last pass,\
        [dict get $statistics stdCellValidViaAp] via and [dict get $statistics stdCellValidPlanarAp] planar\
        access points, $passes passes, $seconds s"
  puts "pin_access: report $report"
  if {$failures > 0} {
    puts "pin_access: FAIL, $failures pins without access on some instance"
    return 1
  }
  puts "pin_access: PASS"
  return 0
}

# Exit 1 when some pin has no access point and 2 when the check could not run, so that a
# broken setup never reads as a pass or as a cell fault.
if {[catch {main} status]} {
  puts stderr "pin_access: ERROR $status"
  exit 2
}
exit $status
