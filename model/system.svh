// the model and the whole logic, joined as on the chip, with an idle APB bus
  logic        ref_in = 1'b0;
  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;

  logic        ref_clk, fb, early, prop;
  logic        en, hold, cnt_en, cnt_clr;
  logic [3:0]  cnt_q;
  logic [5:0]  coarse;
  logic [6:0]  fine;
  logic [1:0]  postdiv_sel;
  logic        locked, ref_lost, cal_fail, calibrated;
  real         ref_rise_s, fb_rise_s, f_dco_hz;

  hohlok_model analog (
    .ref_in     (ref_in),
    .en         (en),
    .hold       (hold),
    .cnt_en     (cnt_en),
    .cnt_clr    (cnt_clr),
    .coarse     (coarse),
    .fine       (fine),
    .ref_clk    (ref_clk),
    .fb         (fb),
    .cnt_q      (cnt_q),
    .early      (early),
    .prop       (prop),
    .ref_rise_s (ref_rise_s),
    .fb_rise_s  (fb_rise_s),
    .f_dco_hz   (f_dco_hz)
  );

  hohlok_logic logic_top (
    .ref_clk     (ref_clk),
    .early       (early),
    .fb_clk      (fb),
    .cnt_q       (cnt_q),
    .pclk        (pclk),
    .presetn     (presetn),
    .psel        (psel),
    .penable     (penable),
    .pwrite      (pwrite),
    .paddr       (paddr),
    .pwdata      (pwdata),
    .prdata      (prdata),
    .pready      (pready),
    .pslverr     (pslverr),
    .en          (en),
    .hold        (hold),
    .cnt_en      (cnt_en),
    .cnt_clr     (cnt_clr),
    .coarse      (coarse),
    .fine        (fine),
    .postdiv_sel (postdiv_sel),
    .locked      (locked),
    .ref_lost    (ref_lost),
    .cal_fail    (cal_fail),
    .calibrated  (calibrated)
  );
