// Deliberate test bug: etaclamp_ctrl as kit cells, with en_n from a buffer in place of the inverter

module etaclamp_ctrl (en, ready_b, en_i, en_n, ready);
  input en;
  input ready_b;
  output en_i;
  output en_n;
  output ready;

  sky130_fd_sc_hd__buf_8 driver_i (.A(en), .X(en_i));
  sky130_fd_sc_hd__buf_8 driver_n (.A(en), .X(en_n));
  sky130_fd_sc_hd__and2_0 gate_ready (.A(en), .B(ready_b), .X(ready));
endmodule
