# -----------------------------------------------------------------------------
# pll_ctrl.sdc  Constraints of the PLL control logic (ps, fF)
# -----------------------------------------------------------------------------

current_design pll_ctrl

# =============================================================================
# Clocks
# =============================================================================

set ckr_period 4000
create_clock -name ckr -period $ckr_period [get_ports ckr]

# div is the DCO over the modulus, and the band search can reach the top band,
# 19.2 GHz at ff and -40 C (make dco-sweep, schematic). With the smallest
# modulus of 16 the counter is timed at 1.2 GHz.
set div_period 833
create_clock -name div -period $div_period [get_ports div]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# =============================================================================
# Derates
# =============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# =============================================================================
# Ports
# =============================================================================

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# bb from the detector's retimer
# The retimer launches bb on the rising edge of ckr, and the logic takes it on
# the falling edge. Both delays are the retimer's clock-to-output from the bbpd
# bench (schematic, signoff sim signoff/fracpll.toml bbpd --corner ss,ff on
# commit 1202d89): the earlier of the two edges at ff as the minimum and the
# later at ss as the maximum.
set bb_min 13.4
set bb_max 31.3
set_input_delay -clock ckr -min $bb_min [get_ports bb]
set_input_delay -clock ckr -max $bb_max [get_ports bb]

# Register bus and reset
# The bus master and the reset synchroniser run on ckr. A quarter period is
# left to them, and no minimum delay is credited, because either may sit on
# a flop beside the port.
set bus_inputs [get_ports {rst bus_write bus_address[*] bus_write_data[*]}]
set_input_delay -clock ckr -max 1000 $bus_inputs
set_input_delay -clock ckr -min 0    $bus_inputs

# Codes to the analog blocks
# The DTC and the divider read the codes at the reference edge, half a cycle
# after the ckr edge that loads them.
set codes [get_ports {cb[*] fb[*] p[*] d[*]}]
set_output_delay -clock ckr -max [expr {$ckr_period / 2}] $codes
set_output_delay -clock ckr -min 0 $codes

# Bus read data and observation
set observed [get_ports {bus_read_data[*] bus_error state[*] a[*] carry g[*] fbi[*] gear[*]
                         lock cal_fail alpha_now[*] beta_now[*] mu_now[*] monitor_step[*] rho_sum[*]}]
set_output_delay -clock ckr -max 1000 $observed
set_output_delay -clock ckr -min 0    $observed

# =============================================================================
# Exceptions
# =============================================================================

# div count into ckr
# The count crosses in Gray code through two flops, so only the spread of its
# bits matters. It is held to one div period without clock latency, and the
# crossing has no hold check.
set_max_delay -from [get_clocks div] -to [get_clocks ckr] -ignore_clock_latency $div_period
set_false_path -hold -from [get_clocks div] -to [get_clocks ckr]

# Reset release on the div counter
# The logic uses only differences of the count, and the first div edge after
# reset moves bit 0 alone, so a release that meets that edge only delays the
# count by one edge. The release is still held to one ckr period.
set_max_delay -from [get_ports rst] -to [get_clocks div] -ignore_clock_latency $ckr_period
set_false_path -hold -from [get_ports rst] -to [get_clocks div]
