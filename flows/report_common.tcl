################################################################
# report_common.tcl  readers, fields, tables and prose of the report
################################################################

# error histograms, library against the kit and drivers in % of the bound
set bin_width_pct       5
set bin_limit_pct       50
set share_bin_width_pct 10
set share_bin_limit_pct 100

# budgets of the specification, a cell and corner and a process
set cpu_budget_s        120.0
set cell_cpu_budgets_s  {sky130_fd_sc_hd__buf_16 180.0}
set memory_budget_kb    1048576

################################################################
# Stop
################################################################

proc stop { message } {
  puts stderr "report: $message"
  exit 1
}

################################################################
# Readers
################################################################

proc read_text { path hint } {
  if { ![file readable $path] } {
    stop "$path is missing; $hint"
  }
  set stream [open $path r]
  set text [read $stream]
  close $stream
  return $text
}

proc read_json { path hint } {
  set text [read_text $path $hint]
  if { [catch { json::json2dict $text } values] } {
    stop "$path is not JSON: $values"
  }
  return $values
}

proc read_dict { path hint } {
  set text [read_text $path $hint]
  if { [catch { dict size $text } message] } {
    stop "$path is not a Tcl dict: $message"
  }
  return $text
}

# field readers, no defaults
proc field { values where args } {
  if { ![dict exists $values {*}$args] } {
    stop "$where has no [join $args .]."
  }
  return [dict get $values {*}$args]
}

proc number { values where args } {
  set value [field $values $where {*}$args]
  if { ![string is double -strict $value] } {
    stop "$where: [join $args .] is '$value', not a number."
  }
  return $value
}

proc count { values where args } {
  set value [field $values $where {*}$args]
  if { ![string is entier -strict $value] || $value < 0 } {
    stop "$where: [join $args .] is '$value', not a count."
  }
  return $value
}

proc flag { values where args } {
  set value [field $values $where {*}$args]
  if { ![string is boolean -strict $value] } {
    stop "$where: [join $args .] is '$value', not true or false."
  }
  return [string is true $value]
}

proc read_numbers { values where names } {
  set figures [dict create]
  foreach name $names {
    dict set figures $name [number $values $where $name]
  }
  return $figures
}

# a non-empty list of records
proc entries { values where args } {
  set list [field $values $where {*}$args]
  if { [catch { llength $list } length] || $length == 0 } {
    stop "$where: [join $args .] is not a list of entries."
  }
  return $list
}

# records by name
proc named_entries { values where args } {
  set named [field $values $where {*}$args]
  if { [catch { dict size $named } size] || $size == 0 } {
    stop "$where: [join $args .] is not a set of named entries."
  }
  return $named
}

proc numbers { values where args } {
  set list [field $values $where {*}$args]
  if { [catch { llength $list }] || [llength $list] == 0 } {
    stop "$where: [join $args .] is '$list', not a list of numbers."
  }
  foreach value $list {
    if { ![string is double -strict $value] } {
      stop "$where: [join $args .] holds '$value', not a number."
    }
  }
  return $list
}

proc axis { values where args } {
  set list [numbers $values $where {*}$args]
  if { [llength $list] < 2 } {
    stop "$where: [join $args .] has fewer than two points."
  }
  foreach low [lrange $list 0 end-1] high [lrange $list 1 end] {
    if { !($high > $low) } {
      stop "$where: [join $args .] is not ascending ($low, then $high)."
    }
  }
  return $list
}

# rows over the slews, one value a load
proc table { values where rows columns args } {
  set table [field $values $where {*}$args]
  set name [join $args .]
  if { [catch { llength $table } length] || $length != $rows } {
    stop "$where: $name has [expr {[string is entier $length] ? $length : "no"}] rows,\
          not $rows (one a slew)."
  }
  set index 0
  foreach row $table {
    if { [catch { llength $row } length] || $length != $columns } {
      stop "$where: $name row $index does not hold $columns values (one a load)."
    }
    foreach value $row {
      if { ![string is double -strict $value] } {
        stop "$where: $name row $index holds '$value', not a number."
      }
    }
    incr index
  }
  return $table
}

# a total against its limit in seconds, with a note when over
proc against_limit { used limit used_text limit_text over_text } {
  set lines [list "" [format $used_text $used] [format $limit_text $limit [expr {$limit / 60.0}]]]
  if { $used > $limit } {
    lappend lines "" [format $over_text [expr {$used - $limit}]]
  }
  return $lines
}

proc format_list { values } {
  return [join [lmap value $values {format %.4g $value}] ", "]
}

proc sum { values } {
  return [expr {[tcl::mathop::+ 0.0 {*}$values]}]
}

proc percent { value } {
  return [format %g%% $value]
}

proc median { values } {
  set sorted [lsort -real $values]
  set middle [expr {[llength $sorted] / 2}]
  if { [llength $sorted] % 2 } {
    return [lindex $sorted $middle]
  }
  return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Prose filled to lines of at most width characters. A line never starts
# with a word that Markdown would read as a list marker or a heading.
proc paragraph { text {width 90} } {
  set lines {}
  set line ""
  foreach word [regexp -all -inline {\S+} $text] {
    if { $line ne "" && [string length "$line $word"] > $width
         && ![regexp {^(?:[-+*#>=|]|[0-9]+[.)])$} $word] } {
      lappend lines $line
      set line $word
    } else {
      set line [string trimleft "$line $word"]
    }
  }
  lappend lines $line
  return $lines
}

proc markdown_table { header rows } {
  set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
  foreach row $rows {
    lappend lines "| [join $row { | }] |"
  }
  return $lines
}

# simple table, columns as wide as their longest entry
proc rst_table { header rows } {
  set widths [lmap heading $header {string length $heading}]
  foreach row $rows {
    set widths [lmap width $widths value $row {expr {max($width, [string length $value])}}]
  }
  set rule [join [lmap width $widths {string repeat = $width}] "  "]
  set row_format [join [lmap width $widths {format "%%-%ds" $width}] "  "]
  set lines [list $rule [string trimright [format $row_format {*}$header]] $rule]
  foreach row $rows {
    lappend lines [string trimright [format $row_format {*}$row]]
  }
  lappend lines $rule
  return $lines
}

################################################################
# Error histogram
################################################################

# Bins hold errors from their lower edge up to but not including the upper
# one. The first and last bins take everything beyond the range.
proc histogram { errors width limit } {
  set last [expr {2 * $limit / $width + 1}]
  set bins [lrepeat [expr {$last + 1}] 0]
  foreach error $errors {
    if { $error < -$limit } {
      set bin 0
    } elseif { $error >= $limit } {
      set bin $last
    } else {
      set bin [expr {1 + int(floor(($error + $limit) / double($width)))}]
    }
    lset bins $bin [expr {[lindex $bins $bin] + 1}]
  }
  return $bins
}

proc bin_labels { width limit } {
  set labels [list "below -$limit"]
  for { set low -$limit } { $low < $limit } { incr low $width } {
    lappend labels "$low to [expr {$low + $width}]"
  }
  lappend labels "$limit and above"
  return $labels
}

################################################################
# Budgets
################################################################

proc cell_budget { cell } {
  global cpu_budget_s cell_cpu_budgets_s
  if { [dict exists $cell_cpu_budgets_s $cell] } {
    return [dict get $cell_cpu_budgets_s $cell]
  }
  return $cpu_budget_s
}

################################################################
# Stages
################################################################

# corners of a kit in stage order
proc kit_corners { kit } {
  global stages
  set corners {}
  foreach {stage_kit corner config reference} $stages {
    if { $stage_kit eq $kit } {
      lappend corners $corner
    }
  }
  return $corners
}

# Cost table of a bench, its memory notes, its CPU time against the
# budget and a note on cached blocks, whose runs the sum leaves out.
proc cost_lines { columns rows notes used budget texts cached noun } {
  set lines [markdown_table $columns $rows]
  if { $notes ne {} } {
    lappend lines "" {*}$notes
  }
  lappend lines {*}[against_limit $used $budget {*}$texts]
  if { $cached > 0 } {
    lappend lines "" {*}[paragraph "$cached $noun blocks came from the cache, so the sum leaves their runs\
        out and does not show the cost of a fresh run."]
  }
  return $lines
}
