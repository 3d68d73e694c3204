`timescale 1ps/1fs

module diavern_model (
  input  logic         ref_in,
  output logic         ref_pfd,
  output logic         fb_pfd,
  input  logic [4:0]   band,
  input  logic         bias_en,
  input  logic         pfd_rst,
  input  logic         pre_en,
  input  logic         pre_enb,
  output logic         above,
  output logic         below,
  input  logic         mon_en,
  input  logic         mon_cal,
  input  logic [89:0]  mon_sel,
  input  logic [179:0] mon_trim,
  input  logic [47:0]  mon_off,
  output logic [15:0]  mon_q,
  input  real          temp_c,
  output real          vctrl
);

  real share, vpre, current, switched, target, reach, frequency;
  logic [447:0] trajectory;
  logic up, dn, fb, preset;

  // the preset gate conducts through either of its devices
  assign preset = (pre_en === 1'b1) || (pre_enb === 1'b0);

  bias_model bias (.en(bias_en), .temp_c(temp_c), .share(share), .vpre(vpre));

  edgebuf_model #(.NAME("ref")) ref_buffer (.in(ref_in), .out(ref_pfd));
  edgebuf_model #(.NAME("fb")) fb_buffer (.in(fb), .out(fb_pfd));

  pfd_model pfd (.ref_clk(ref_pfd), .fb_clk(fb_pfd), .rst(pfd_rst), .up(up), .dn(dn));

  pump_model pump (
    .up(up), .dn(dn), .vctrl(vctrl), .temp_c(temp_c), .share(share), .current(current), .switched(switched)
  );

  filter_model filter (
    .current(current), .load(switched), .preset(preset), .vpre(vpre), .vctrl(vctrl), .trajectory(trajectory)
  );

  vco_model oscillator (
    .trajectory(trajectory), .band(band), .temp_c(temp_c), .share(share), .target(target),
    .reach(reach), .frequency(frequency)
  );

  divider_model divider (.reach(reach), .target(target), .fb(fb));

  wincmp_model window (.vctrl(vctrl), .temp_c(temp_c), .share(share), .above(above), .below(below));

  monitor_model monitor (
    .ref_edge(ref_pfd), .fb_edge(fb_pfd), .en(mon_en), .cal(mon_cal), .sel(mon_sel),
    .trim(mon_trim), .off(mon_off), .q(mon_q)
  );

endmodule
