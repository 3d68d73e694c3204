`timescale 1ps/1fs

// Window comparators: above sets when vctrl rises past hi_rise and clears below hi_fall;
// below sets when vctrl falls past lo_fall and clears above lo_rise. Thresholds at three
// temperatures, linear between them. Both stay low while the bias is off.
module wincmp_model (
  input  real  vctrl,
  input  real  temp_c,
  input  real  share,
  output logic above,
  output logic below
);
  import diavern_pkg::*;

  real temps [0:2];
  real hi_rise [0:2];
  real hi_fall [0:2];
  real lo_fall [0:2];
  real lo_rise [0:2];
  real up_set, up_clear, down_set, down_clear, table_temp;
  logic ready;

  initial begin
    ready = 1'b0;
    table_temp = -1.0e9;
    above = 1'b0;
    below = 1'b0;
    for (int j = 0; j < 3; j++) begin
      temps[j] = loop_param($sformatf("temp_%0d", j));
      hi_rise[j] = loop_param($sformatf("wincmp_hi_rise_t%0d", j));
      hi_fall[j] = loop_param($sformatf("wincmp_hi_fall_t%0d", j));
      lo_fall[j] = loop_param($sformatf("wincmp_lo_fall_t%0d", j));
      lo_rise[j] = loop_param($sformatf("wincmp_lo_rise_t%0d", j));
    end
    ready = 1'b1;
  end

  always @(vctrl or temp_c or share or ready)
    if (ready) begin
      if (temp_c != table_temp) begin
        up_set = blend(temp_c, temps[0], temps[1], temps[2], hi_rise[0], hi_rise[1], hi_rise[2]);
        up_clear = blend(temp_c, temps[0], temps[1], temps[2], hi_fall[0], hi_fall[1], hi_fall[2]);
        down_set = blend(temp_c, temps[0], temps[1], temps[2], lo_fall[0], lo_fall[1], lo_fall[2]);
        down_clear = blend(temp_c, temps[0], temps[1], temps[2], lo_rise[0], lo_rise[1], lo_rise[2]);
        table_temp = temp_c;
      end
      if (share < 0.5) begin
        above = 1'b0;
        below = 1'b0;
      end else begin
        if (vctrl > up_set)
          above = 1'b1;
        else if (vctrl < up_clear)
          above = 1'b0;
        if (vctrl < down_set)
          below = 1'b1;
        else if (vctrl > down_clear)
          below = 1'b0;
      end
    end

endmodule
