// Offset search wrapper for d_cosim

module offset_search_cosim (
    input  logic [2:0] inputs,
    output logic [7:0] outputs
);

    // Pack the ports into one vector each, because vlnggen reorders ports
    offset_search search (
        .pd       (inputs[0]),
        .strobe   (inputs[1]),
        .decision (inputs[2]),
        .trim     (outputs[5:0]),
        .cal_short(outputs[6]),
        .cal_done (outputs[7])
    );

endmodule
