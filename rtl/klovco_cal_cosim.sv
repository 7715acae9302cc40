// Calibration logic for d_cosim
`timescale 1ns / 1ps

// d_cosim maps the first node of each list to the vector's top bit
module klovco_cal_cosim (
    input  logic [3:0] pins_in,
    output logic [6:0] pins_out
);

    klovco_cal calibration (
        .clk      (pins_in[3]),
        .rst_n    (pins_in[2]),
        .en       (pins_in[1]),
        .cmp      (pins_in[0]),
        .tail_code(pins_out[6:2]),
        .done     (pins_out[1]),
        .fail     (pins_out[0])
    );

endmodule
