sync_level.sv
ones_count.sv
reset_sync.sv
cdc_bus.sv
fa_counter.sv
cdr_integral.sv
dcr_loop.sv
prbs_check.sv
gearbox.sv
regs.sv
train_seq.sv
azorx_logic.sv
