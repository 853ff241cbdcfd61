// ---------------------------------------------------------------------------
// hill_climb_cosim.sv   one-vector wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------
//
// d_cosim hands each vector over most significant bit first, so the nodes
// of the d_cosim instance are listed in the order of this table.
//
//   din   node        dout   node
//   4     clk         13     done
//   3     rst_n       12     strobe
//   2     en          11     track_now
//   1     rf_on       10     track_best
//   0     better     9:4     trim[5:0]
//                    3:0     code[3:0]

`timescale 1ns/1ps

module hill_climb_cosim (
    input  logic [4:0]  din,
    output logic [13:0] dout
);

    hill_climb #(
        .TRIM_BITS (6)
    ) search (
        .clk        (din[4]),
        .rst_n      (din[3]),
        .en         (din[2]),
        .rf_on      (din[1]),
        .better     (din[0]),
        .code       (dout[3:0]),
        .trim       (dout[9:4]),
        .track_best (dout[10]),
        .track_now  (dout[11]),
        .strobe     (dout[12]),
        .done       (dout[13])
    );

endmodule
