rtl/coctick_reset_sync.sv
rtl/coctick_div_counter.sv
rtl/coctick_integral.sv
rtl/coctick_compare.sv
rtl/coctick_lock.sv
rtl/coctick_gain_trim.sv
rtl/coctick_regs.sv
rtl/coctick_sequencer.sv
rtl/coctick_ctrl.sv
