// Read and margin-scan sequencer of the fleckmap macro.
module fm_ctrl #(
    parameter int ROW_CLKS = 60,        // clocks a row: 3 us at 20 MHz (specification, section 6)
    parameter int N_RD     = 4,         // clocks from SEL to RD: VDDR and the row's inverters settle
    parameter int STB_AT   = N_RD + 2   // clock of the strobe; benches move it late (56) to check it
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,      // rising edge: a read of all rows (a scan if scan is high)
    input  logic        scan,
    input  logic        settled,    // the SoC's or tester's settling timer (asynchronous)
    input  logic [15:0] q,          // column latch outputs
    output logic [15:0] sel,        // one-hot row select
    output logic        rd,
    output logic        pre_n,
    output logic        stb,
    output logic        den,
    output logic [16:0] tap,        // one-hot DAC tap; tap[8] is 0 mV, tap[8+k] is +k mV
    output logic [15:0] dout,
    output logic [15:0] mask,
    output logic [3:0]  row,
    output logic        valid,
    output logic        busy,
    output logic        wait_o      // WAIT: the dividers are settling after a TAP or DEN change
);
  localparam int TAP_MID = 8;
  localparam int SCAN_MV = 5;

  typedef enum logic [2:0] {RESET_END, IDLE, WAIT_LOW, WAIT_HIGH, READ, FINISH} state_t;
  state_t state;

  logic [1:0]  pass;        // 0: -5 mV, 1: 0 mV, 2: +5 mV; 3 in a normal read
  logic        scanning;
  logic [3:0]  r;
  logic [5:0]  cyc;
  logic [1:0]  sync;        // SETTLED synchroniser
  logic        start_q;
  logic        req;         // pending START
  logic        req_scan;
  logic [15:0] bits_m5 [16];
  logic [15:0] bits_0  [16];

  wire settled_s  = sync[1];
  wire start_rise = start && !start_q;
  wire req_now    = req || start_rise;
  wire scan_now   = req_scan || (start_rise && scan);

  function automatic logic [16:0] onehot(input int idx);
    onehot = 17'd1 << idx;
  endfunction

  // Pass n of a scan uses tap 8 + 5 (n - 1); the normal read uses the middle tap.
  function automatic logic [16:0] pass_tap(input logic [1:0] p);
    case (p)
      2'd0:    pass_tap = onehot(TAP_MID - SCAN_MV);
      2'd2:    pass_tap = onehot(TAP_MID + SCAN_MV);
      default: pass_tap = onehot(TAP_MID);
    endcase
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= RESET_END;
      sync     <= 2'b11;   // taken as high: only a SETTLED really seen low counts
      start_q  <= 1'b0;
      req      <= 1'b0;
      req_scan <= 1'b0;
      pass     <= 2'd3;
      scanning <= 1'b0;
      r        <= '0;
      cyc      <= '0;
      sel      <= '0;
      rd       <= 1'b0;
      pre_n    <= 1'b0;
      stb      <= 1'b0;
      den      <= 1'b0;
      tap      <= onehot(TAP_MID);
      dout     <= '0;
      mask     <= '0;
      row      <= '0;
      valid    <= 1'b0;
      busy     <= 1'b0;
      wait_o   <= 1'b0;
      for (int i = 0; i < 16; i++) begin
        bits_m5[i] <= '0;
        bits_0[i]  <= '0;
      end
    end else begin
      valid   <= 1'b0;
      sync    <= {sync[0], settled};
      start_q <= start;
      // A START in any state is kept until IDLE serves it.
      if (start_rise) begin
        req      <= 1'b1;
        req_scan <= scan_now;
      end
      case (state)
        // Reset moved DEN and TAP: a wait with a fresh WAIT edge before any read.
        RESET_END: begin
          busy   <= 1'b1;
          wait_o <= 1'b1;
          sync   <= 2'b11;
          state  <= WAIT_LOW;
        end
        IDLE: begin
          if (req_now) begin
            req      <= 1'b0;
            req_scan <= 1'b0;
            busy     <= 1'b1;
            r        <= '0;
            cyc      <= '0;
            if (scan_now) begin
              // First change of the scan: DEN on, tap at -5 mV; no row is selected here.
              scanning <= 1'b1;
              pass     <= 2'd0;
              den      <= 1'b1;
              tap      <= pass_tap(2'd0);
              wait_o   <= 1'b1;
              sync     <= 2'b11;
              state    <= WAIT_LOW;
            end else begin
              scanning <= 1'b0;
              pass     <= 2'd3;
              state    <= READ;
            end
          end
        end
        // Four-phase handshake: SETTLED low seen while WAIT is high, then SETTLED high. The synchroniser is
        // set high as WAIT rises, so a low sampled before WAIT rose, or a reset value, does not count.
        WAIT_LOW:  if (!settled_s) state <= WAIT_HIGH;
        WAIT_HIGH: if (settled_s) begin
          wait_o <= 1'b0;
          cyc    <= '0;
          r      <= '0;
          if (scanning && pass != 2'd3) begin
            state    <= READ;
          end else begin
            state    <= IDLE;
            busy     <= req_now;   // a pending START keeps BUSY high
            scanning <= 1'b0;
          end
        end
        READ: begin
          cyc <= (cyc == 6'(ROW_CLKS - 1)) ? '0 : cyc + 6'd1;
          if (cyc == 6'd0) begin
            sel   <= 16'd1 << r;
            pre_n <= 1'b0;
          end
          if (cyc == 6'(N_RD)) begin
            rd    <= 1'b1;
            pre_n <= 1'b1;
          end
          if (cyc == 6'(STB_AT)) stb <= 1'b1;
          if (cyc == 6'(STB_AT + 1)) begin
            stb   <= 1'b0;
            sel   <= '0;
            rd    <= 1'b0;
          end
          // Precharge a clock after STB falls: on the same edge, the rising bitline reached the columns'
          // masters while their slaves were still closing, and at ff, 1.98 V, 0 C three latched 0s became 1.
          if (cyc == 6'(STB_AT + 2)) pre_n <= 1'b0;
          if (cyc == 6'(STB_AT + 2)) begin
            case (pass)
              2'd0: bits_m5[r] <= q;
              2'd1: bits_0[r]  <= q;
              2'd2: begin
                dout  <= bits_0[r];
                mask  <= (bits_m5[r] ^ bits_0[r]) | (q ^ bits_0[r]);
                row   <= r;
                valid <= 1'b1;
              end
              default: begin
                dout  <= q;
                mask  <= '0;
                row   <= r;
                valid <= 1'b1;
              end
            endcase
          end
          if (cyc == 6'(ROW_CLKS - 1)) begin
            r <= r + 4'd1;
            if (r == 4'd15) state <= FINISH;
          end
        end
        FINISH: begin
          // No row is selected here: the next TAP/DEN change is allowed.
          if (scanning && pass < 2'd2) begin
            pass   <= pass + 2'd1;
            tap    <= pass_tap(pass + 2'd1);
            wait_o <= 1'b1;
            sync   <= 2'b11;
            state  <= WAIT_LOW;
          end else if (scanning) begin
            pass   <= 2'd3;
            den    <= 1'b0;
            tap    <= onehot(TAP_MID);
            wait_o <= 1'b1;
            sync   <= 2'b11;
            state  <= WAIT_LOW;
          end else begin
            busy  <= req_now;
            state <= IDLE;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end
endmodule
