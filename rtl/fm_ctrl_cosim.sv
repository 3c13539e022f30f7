// fm_ctrl_cosim: the d_cosim wrapper of fm_ctrl for ngspice with Icarus (architecture "Co-simulation").
// ngspice passes one 32-bit word a port, so no port here is wider than 32 bits; Icarus keeps the port
// order, which is the order of the a-device's input and output lists in spice/fm_ctrl_cosim.spice:
// inputs run rst_n start scan settled q[15:0]; outputs sel[15:0] rd pre_n stb den tap[16:0] dout[15:0]
// mask[15:0] row[3:0] valid busy wait_o (WAIT; 'wait' is a keyword of the language).
// Vectors map most significant bit first. The strobe clock is set at compile time (STB_AT).
//
// The 20 MHz clock of the SoC or tester is made here, in Icarus, and runs while `run` is high (the tester
// stops it while the dividers settle; it stops high). A clock made in ngspice's event domain reaches
// d_cosim as queued input events, which are replayed only at the end of each analog step: after a rejected
// step the controller lost a clock edge (a row strobed at clock 5 instead of 6, docs/failures.md). Made
// here, the clock needs no analog time points, and d_cosim cuts the analog step at each output change.
`timescale 1ns / 1ps
module fm_ctrl_cosim #(
    parameter int STB_AT = 6
) (
    input  logic        run,
    input  logic        rst_n,
    input  logic        start,
    input  logic        scan,
    input  logic        settled,
    input  logic [15:0] q,
    output logic [15:0] sel,
    output logic        rd,
    output logic        pre_n,
    output logic        stb,
    output logic        den,
    output logic [16:0] tap,
    output logic [15:0] dout,
    output logic [15:0] mask,
    output logic [3:0]  row,
    output logic        valid,
    output logic        busy,
    output logic        wait_o
);
  logic clk = 1'b1;

  // 25 ns a half period; a started period always completes, so the clock stops high.
  always begin
    wait (run === 1'b1);
    #25 clk = 1'b0;
    #25 clk = 1'b1;
  end

  fm_ctrl #(.ROW_CLKS(60), .N_RD(4), .STB_AT(STB_AT)) u_ctrl (.*);
endmodule
