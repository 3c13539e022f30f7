// The d_cosim wrapper of fm_ctrl, with the 20 MHz clock made in Icarus.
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

  // A clock from ngspice's event domain lost edges after rejected analog steps: it is made here.
  // 25 ns a half period; a started period always completes, so the clock stops high.
  always begin
    wait (run === 1'b1);
    #25 clk = 1'b0;
    #25 clk = 1'b1;
  end

  fm_ctrl #(.ROW_CLKS(60), .N_RD(4), .STB_AT(STB_AT)) u_ctrl (.*);
endmodule
