`timescale 1ps/1fs

// The loop filter model under a pump pulse with the pump's switched load (+load_f, none by
// default), then the preset gate: its published trajectory read back at fixed times.
module filter_step;
  import diavern_pkg::*;

  real current, load, switched, vpre, vctrl, s, v;
  logic preset;
  logic [447:0] trajectory;

  filter_model dut (
    .current(current), .load(switched), .preset(preset), .vpre(vpre), .vctrl(vctrl), .trajectory(trajectory)
  );

  task automatic sample();
    s = ($realtime - $bitstoreal(trajectory[447:384])) * 1.0e-12;
    v = path_voltage(s, $bitstoreal(trajectory[383:320]), $bitstoreal(trajectory[319:256]),
                     $bitstoreal(trajectory[255:192]), $bitstoreal(trajectory[191:128]),
                     $bitstoreal(trajectory[127:64]), $bitstoreal(trajectory[63:0]));
    $display("v %.3f %.9f", $realtime, v);
  endtask

  initial begin
    current = 0.0;
    switched = 0.0;
    if (!$value$plusargs("load_f=%f", load))
      load = 0.0;
    vpre = 0.6;
    preset = 1'b0;
    #1000;
    current = 500.0e-6;
    switched = load;
    #200;
    current = 0.0;
    switched = 0.0;
    repeat (20) begin
      #1000;
      sample();
    end
    preset = 1'b1;
    repeat (20) begin
      #1000;
      sample();
    end
    $finish;
  end
endmodule
