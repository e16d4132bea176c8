`timescale 1ns / 1ps

module reset_tb;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        pclk = 1'b0;
  logic        q3 = 1'b0;
  logic        presetn = 1'bx;
  logic        psel = 1'bx;
  logic        penable = 1'bx;
  logic        pwrite = 1'bx;
  logic [7:0]  paddr = 'x;
  logic [31:0] pwdata = 'x;
  logic        early = 1'bx;
  logic [2:0]  cnt_low = 'x;
  logic [3:0]  cnt_q;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        en, hold, cnt_en, cnt_clr;
  logic [5:0]  coarse;
  logic [6:0]  fine;
  logic [1:0]  postdiv_sel;
  logic        locked, ref_lost, cal_fail, calibrated;

  // every clock toggles throughout, unrelated to the others and to en
  always #4.0   ref_clk = !ref_clk;
  always #3.7   fb_clk = !fb_clk;
  always #10.0  pclk = !pclk;
  always #4.3   q3 = !q3;
  assign cnt_q = {q3, cnt_low};

  hohlok_logic dut (.*);

  logic [56:0] outputs;
  logic [56:0] unknown_bits = '0;

  assign outputs = {prdata, pready, pslverr, en, hold, cnt_en, cnt_clr, coarse, fine,
                    postdiv_sel, locked, ref_lost, cal_fail, calibrated};

  task automatic sample(input string phase);
    int count;
    count = 0;
    for (int i = 0; i < $bits(outputs); i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_bits[i] = 1'b1;
        count++;
      end
    end
    $display("%s: %0d unknown output bits", phase, count);
  endtask

  initial begin
    // reset with every other input unknown
    #(3.0);
    presetn = 1'b0;
    #(400.0);
    sample("in reset");

    // released with the bus idle, the rest still unknown
    @(negedge pclk);
    presetn = 1'b1;
    psel    = 1'b0;
    penable = 1'b0;
    #(2000.0);
    sample("released, bus idle");

    // enabled, so the fb and q3 domains leave reset too
    @(posedge pclk);
    psel    <= 1'b1;
    pwrite  <= 1'b1;
    paddr   <= 8'h00;
    pwdata  <= 32'h1;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'bx;
    paddr   <= 'x;
    pwdata  <= 'x;
    #(2000.0);
    sample("enabled");

    $display("reset_unknown_outputs = %0d", $countones(unknown_bits));
    $display("reset test complete");
    $finish;
  end

endmodule
