`timescale 1ns / 1ps

// APB register block
// Read data and the error flag are registered in the setup phase and shown in
// the access phase, so pready is always high and no output follows the bus
// inputs combinationally.
module apb_regs #(
  parameter logic [31:0] ID = 32'h484B_0100
) (
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // controls
  output logic        enable,
  output logic        start,
  output logic        run,
  output logic [1:0]  postdiv_sel,
  output logic        force_codes,
  output logic [5:0]  force_coarse,
  output logic [6:0]  force_fine,
  output logic [3:0]  kick,
  output logic [5:0]  sum_limit,
  output logic [4:0]  run_limit,
  output logic [1:0]  count_tolerance,

  // status, already in the pclk domain
  input  logic        locked,
  input  logic        ref_lost,
  input  logic        loss_held,
  input  logic        cal_fail,
  input  logic        calibrated,
  input  logic [3:0]  state,
  input  logic [5:0]  coarse,
  input  logic [6:0]  fine,
  input  logic [14:0] count
);

  localparam logic [7:0] CTRL   = 8'h00;
  localparam logic [7:0] STATUS = 8'h04;
  localparam logic [7:0] CODES  = 8'h08;
  localparam logic [7:0] FORCE  = 8'h0C;
  localparam logic [7:0] GAIN   = 8'h10;
  localparam logic [7:0] COUNT  = 8'h14;
  localparam logic [7:0] IDENT  = 8'h18;

  logic setup;
  logic write;
  logic lock_lost;
  logic ref_lost_sticky;
  logic locked_last;

  assign setup  = psel && !penable;
  assign write  = psel && penable && pwrite;
  assign pready = 1'b1;

  // read data
  logic [31:0] read_data;
  logic        mapped;

  always_comb begin
    read_data = '0;
    mapped    = 1'b1;
    case (paddr)
      CTRL:   read_data = {27'd0, force_codes, postdiv_sel, 1'b0, enable};
      STATUS: read_data = {20'd0, state, 3'd0, calibrated, cal_fail, ref_lost_sticky,
                           lock_lost, locked};
      CODES:  read_data = {17'd0, fine, 2'd0, coarse};
      FORCE:  read_data = {17'd0, force_fine, 2'd0, force_coarse};
      GAIN:   read_data = {6'd0, count_tolerance, 3'd0, run_limit, 2'd0, sum_limit,
                           4'd0, kick};
      COUNT:  read_data = {17'd0, count};
      IDENT:  read_data = ID;
      default: mapped = 1'b0;
    endcase
  end

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else if (setup) begin
      prdata  <= pwrite ? '0 : read_data;
      pslverr <= !mapped;
    end
  end

  // writable registers
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      enable          <= 1'b0;
      start           <= 1'b0;
      run             <= 1'b0;
      postdiv_sel     <= 2'd0;
      force_codes     <= 1'b0;
      force_coarse    <= 6'd32;
      force_fine      <= 7'd64;
      kick            <= 4'd8;
      sum_limit       <= 6'd16;
      run_limit       <= 5'd17;
      count_tolerance <= 2'd1;
    end else begin
      start <= 1'b0;
      if (write) begin
        case (paddr)
          CTRL: begin
            enable      <= pwdata[0];
            start       <= pwdata[0] && pwdata[1];
            postdiv_sel <= pwdata[3:2];
            force_codes <= pwdata[4];
          end
          FORCE: begin
            force_coarse <= pwdata[5:0];
            force_fine   <= pwdata[14:8];
          end
          GAIN: begin
            kick            <= pwdata[3:0];
            sum_limit       <= pwdata[13:8];
            run_limit       <= pwdata[20:16];
            count_tolerance <= pwdata[25:24];
          end
          default: ;
        endcase
      end
      if (!enable)
        run <= 1'b0;
      else if (start)
        run <= 1'b1;
    end
  end

  // sticky flags, cleared by writing one
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      lock_lost       <= 1'b0;
      ref_lost_sticky <= 1'b0;
      locked_last     <= 1'b0;
    end else begin
      locked_last <= locked;
      if (locked_last && !locked && enable)
        lock_lost <= 1'b1;
      else if (write && paddr == STATUS && pwdata[1])
        lock_lost <= 1'b0;
      if (ref_lost || loss_held)
        ref_lost_sticky <= 1'b1;
      else if (write && paddr == STATUS && pwdata[2])
        ref_lost_sticky <= 1'b0;
    end
  end

endmodule
