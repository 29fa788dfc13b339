// Deliberate test bug: etaclamp_ctrl with ready as the OR of en and ready_b

module etaclamp_ctrl (
    input  logic en,
    input  logic ready_b,
    output logic en_i,
    output logic en_n,
    output logic ready
`ifdef USE_POWER_PINS
    ,
    inout  wire  vdd,
    inout  wire  vss
`endif
);

    assign en_i  = en;
    assign en_n  = ~en;
    assign ready = en | ready_b;

endmodule
