// ==============================================================================
// hoonel_ctrl.sv    test-mode view controller
// ==============================================================================

module hoonel_ctrl (
    input  logic rst_n,
    input  logic strobe,
    output logic en_n2,
    output logic en_vin,
    output logic en_nbp,
    output logic en_irep
);

    // Bit of each view in the one-hot registers
    localparam int NORMAL   = 0;
    localparam int BYPASS   = 1;
    localparam int BANDPASS = 2;
    localparam int REPLICA  = 3;

    logic [3:0] view;
    logic [3:0] shown;

    // View ring, rising strobe edge
    // The next view is taken from shown rather than from view itself, so no flop
    // loads a value launched by its own clock edge and every path is a half-period
    // path with no hold exposure.
    always_ff @(posedge strobe or negedge rst_n)
        if (!rst_n) view <= 4'b0001;
        else        view <= {shown[2:0], shown[3]};

    // Shown view, falling strobe edge
    always_ff @(negedge strobe or negedge rst_n)
        if (!rst_n) shown <= 4'b0001;
        else        shown <= view;

    // Gate enables
    // A gate closes only while view and shown agree on its view. Every product term
    // below has exactly one input that can change at any one strobe edge, so the
    // enables cannot glitch there and two views never overlap. A reset out of
    // REPLICA may open n2 for a moment, which closes no second gate.
    assign en_vin  = view[BYPASS]   & shown[BYPASS];
    assign en_nbp  = view[BANDPASS] & shown[BANDPASS];
    assign en_irep = view[REPLICA]  & shown[REPLICA];
    assign en_n2   = (view[NORMAL]  & shown[NORMAL])
                   | (view[REPLICA] & shown[REPLICA]);

endmodule
