model/model_params.sv
model/bias_model.sv
model/ref_rx_model.sv
model/vco_model.sv
model/cml_div2_model.sv
model/amp_det_model.sv
model/out_gate_model.sv
model/mmd_model.sv
model/dtc_model.sv
model/pfd_model.sv
model/pw_det_model.sv
model/pump_model.sv
model/filter_model.sv
model/vt_win_model.sv
model/bb_trim_model.sv
model/bb_flop_model.sv
model/invariant_monitor.sv
model/synth_model.sv
model/ip_model.sv
model/model_standin_logic.sv
model/reference_source.sv
