`timescale 1ps/1fs

// Charge pump: current into vctrl = share * (up * i_up(vctrl) - dn * i_dn(vctrl) + i_idle(vctrl)),
// each a table over vctrl at three temperatures, linear between points. A switch that is on
// also hangs its current source's drain on vctrl (switched), which moves with vctrl through
// the pulse and keeps that charge when the switch opens.
module pump_model (
  input  logic up,
  input  logic dn,
  input  real  vctrl,
  input  real  temp_c,
  input  real  share,
  output real  current,
  output real  switched
);
  import diavern_pkg::*;

  localparam int POINTS = 16;

  int count;
  real temps [0:2];
  real levels [0:POINTS-1];
  real up_table [0:2][0:POINTS-1];
  real dn_table [0:2][0:POINTS-1];
  real idle_table [0:2][0:POINTS-1];
  real up_now [0:POINTS-1];
  real dn_now [0:POINTS-1];
  real idle_now [0:POINTS-1];
  real ready, table_temp, up_load, dn_load;

  // segment of v in the table, and the share of the way along it
  int at;
  real along;

  task automatic locate(input real v);
    at = 0;
    while (at < count - 2 && v > levels[at + 1])
      at = at + 1;
    along = (v - levels[at]) / (levels[at + 1] - levels[at]);
    if (along < 0.0)
      along = 0.0;
    if (along > 1.0)
      along = 1.0;
  endtask

  function automatic real up_at();
    return up_now[at] + along * (up_now[at + 1] - up_now[at]);
  endfunction

  function automatic real dn_at();
    return dn_now[at] + along * (dn_now[at + 1] - dn_now[at]);
  endfunction

  function automatic real idle_at();
    return idle_now[at] + along * (idle_now[at + 1] - idle_now[at]);
  endfunction

  task automatic at_temperature(input real temp);
    for (int i = 0; i < count; i++) begin
      up_now[i] = blend(temp, temps[0], temps[1], temps[2], up_table[0][i], up_table[1][i], up_table[2][i]);
      dn_now[i] = blend(temp, temps[0], temps[1], temps[2], dn_table[0][i], dn_table[1][i], dn_table[2][i]);
      idle_now[i] = blend(temp, temps[0], temps[1], temps[2], idle_table[0][i], idle_table[1][i],
                          idle_table[2][i]);
    end
  endtask

  initial begin
    ready = 0.0;
    current = 0.0;
    switched = 0.0;
    up_load = loop_param("pump_switched_up_f");
    dn_load = loop_param("pump_switched_dn_f");
    count = int'(loop_param("pump_points"));
    if (count < 2 || count > POINTS)
      $fatal(1, "pump_points must be 2 to %0d", POINTS);
    for (int j = 0; j < 3; j++)
      temps[j] = loop_param($sformatf("temp_%0d", j));
    for (int i = 0; i < count; i++) begin
      levels[i] = loop_param($sformatf("pump_level_%0d", i));
      for (int j = 0; j < 3; j++) begin
        up_table[j][i] = loop_param($sformatf("pump_up_t%0d_%0d", j, i));
        dn_table[j][i] = loop_param($sformatf("pump_dn_t%0d_%0d", j, i));
        idle_table[j][i] = loop_param($sformatf("pump_idle_t%0d_%0d", j, i));
      end
    end
    at_temperature(temp_c);
    table_temp = temp_c;
    ready = 1.0;
  end

  always @(up or dn or vctrl or temp_c or share or ready)
    if (ready > 0.0) begin
      if (temp_c != table_temp) begin
        at_temperature(temp_c);
        table_temp = temp_c;
      end
      locate(vctrl);
      current = share * ((up === 1'b1 ? up_at() : 0.0) - (dn === 1'b1 ? dn_at() : 0.0) + idle_at());
      switched = (up === 1'b1 ? up_load : 0.0) + (dn === 1'b1 ? dn_load : 0.0);
    end

endmodule
