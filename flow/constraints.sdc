# ==============================================================================
#  constraints.sdc  clocks and port timing of guilloche_ctrl (ps, fF)
# ==============================================================================

current_design guilloche_ctrl

# ------------------------------------------------------------------------------
#  Clocks
# ------------------------------------------------------------------------------
# cnt_clk is fvco/4. The VCO bench's highest ring frequency at ff is 6.322 GHz
# (3-phase fallback, 6.140 GHz with twelve phases), so cnt_clk reaches 1.58 GHz.
# fb is fvco/N and runs before lock too, so it is held to 6.322 GHz / 8
# rather than to the 3.25 GHz / 8 of the locked range.
set ref_period   4000
set count_period 632
set fb_period    1265

create_clock -name ref     -period $ref_period   [get_ports ref_clk]
create_clock -name cnt_clk -period $count_period [get_ports cnt_clk]
create_clock -name fb      -period $fb_period    [get_ports fb]

# In lock fb runs at the reference rate with its rising edge on ref, and the
# watchdog samples ref_gray on the falling edge of fb through one flop only.
# fb_lock times that crossing. It shares the pin with fb and never runs with
# it. The tree builder stops on a second clock on one pin (CTS-0114), so
# fb_lock is made only once the tree is built.
set lock_clock {}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_clock -name fb_lock -period $ref_period -add [get_ports fb]
  set lock_clock fb_lock
}

set_clock_uncertainty 20 [all_clocks]

# ------------------------------------------------------------------------------
#  Crossings
# ------------------------------------------------------------------------------
# ref and cnt_clk meet only through two-flop synchronisers (Gray counts and
# hold_cnt into ref, clear and ref_gray into cnt_clk). A Gray bus may skew by
# less than one period of its source clock, so that a sample on the other side
# is off by one count at most. Each bus gets that bound, and every other path
# between the two domains is cut. The cuts leave the buses out, because a
# false path would override the bound.
proc pins_except {pins skipped} {
  set kept {}
  set skipped_names {}
  foreach pin $skipped {
    lappend skipped_names [get_full_name $pin]
  }
  foreach pin $pins {
    if {[lsearch -exact $skipped_names [get_full_name $pin]] < 0} {
      lappend kept $pin
    }
  }
  return $kept
}

set lock_group [concat ref $lock_clock]
set count_bus  [get_pins -quiet {count.sample_meta*/D}]
set ref_bus    [get_pins -quiet {watchdog.cnt_sync.meta*/D}]
if {[llength $count_bus] == 0 || [llength $ref_bus] == 0} {
  error "constraints.sdc: no Gray bus synchroniser found"
}

set_max_delay $count_period -ignore_clock_latency -from [get_clocks cnt_clk] -to $count_bus
set_max_delay $ref_period -ignore_clock_latency -from [get_clocks $lock_group] -to $ref_bus
set_false_path -hold -from [get_clocks cnt_clk] -to $count_bus
set_false_path -hold -from [get_clocks $lock_group] -to $ref_bus
set_false_path -from [get_clocks cnt_clk] \
  -to [pins_except [all_registers -clock [get_clocks $lock_group] -data_pins] $count_bus]
set_false_path -from [get_clocks cnt_clk] -to [all_outputs]
set_false_path -from [get_clocks $lock_group] \
  -to [pins_except [all_registers -clock [get_clocks cnt_clk] -data_pins] $ref_bus]

# Free-running fb reaches ref only through a two-flop synchroniser, and its own
# flops are held in reset until lock.
set_clock_groups -asynchronous -group {fb} -group {ref cnt_clk}

# fb and fb_lock are the same pin before and in lock
if {$lock_clock ne ""} {
  set_clock_groups -physically_exclusive -group {fb} -group {fb_lock}
}

# ------------------------------------------------------------------------------
#  Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
#  Port groups
# ------------------------------------------------------------------------------
proc port_names {ports} {
  set names {}
  foreach port $ports {
    lappend names [get_full_name $port]
  }
  return $names
}

proc ports_except {ports skipped} {
  set kept {}
  set skipped_names [port_names $skipped]
  foreach port $ports {
    if {[lsearch -exact $skipped_names [get_full_name $port]] < 0} {
      lappend kept $port
    }
  }
  return $kept
}

set clock_ports  [get_ports {ref_clk cnt_clk fb}]
set host_inputs  [get_ports -quiet {reg_wr reg_addr[*] reg_wdata[*]}]
set host_outputs [get_ports -quiet {reg_rdata[*] locked calibrating cal_fail}]
set async_inputs [ports_except [ports_except [all_inputs] $clock_ports] $host_inputs]
set core_outputs [ports_except [all_outputs] $host_outputs]

# ------------------------------------------------------------------------------
#  Drive and load
# ------------------------------------------------------------------------------
# Every port is driven by a small buffer of the core's vdd-level logic and
# loads a gate input plus a wire across the analog core.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# ------------------------------------------------------------------------------
#  Port delays
# ------------------------------------------------------------------------------
# The register interface is driven and read by host flops on ref, which keep
# 40% of the period for their own clock-to-output, set-up and wires.
set_input_delay  -clock ref -max 1600 $host_inputs
set_input_delay  -clock ref -min 50   $host_inputs
set_output_delay -clock ref -max 1600 $host_outputs
set_output_delay -clock ref -min 0    $host_outputs

# Codes and enables into the core are taken one or more ref cycles after they
# change, but cp_en must reach the PFD ahead of the ref edge it gates. 1000 ps
# covers the wire across the core and the PFD's set-up, and the zero minimum
# asks for no hold time at the receiving block.
set_output_delay -clock ref -max 1000 $core_outputs
set_output_delay -clock ref -min 0    $core_outputs

# mode, cnt_q, win and rst_n come from the ring, the prescaler and the lock
# window with no fixed phase to ref. Each is taken by a two-flop synchroniser
# (rst_n by the reset synchronisers), so they carry no input delay.
set_false_path -from $async_inputs
