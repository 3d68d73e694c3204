`timescale 1ps/1fs

module case_registers;

    harness h ();

    logic [15:0] value;

    task automatic expect_read(input logic [7:0] addr, input logic [15:0] expected, input string what);
        h.read(addr, value);
        h.check(value === expected, $sformatf("%s reads %h, %h expected", what, value, expected));
    endtask

    initial begin
        h.max_cycles = 5000;
        h.cold_start(-1);
        h.cycles(4);

        // reset values
        expect_read(8'h00, 16'h0000, "control");
        expect_read(8'h01, 16'h0010, "band setting");
        expect_read(8'h03, 16'h0000, "status");
        expect_read(8'h04, 16'h1010, "band");
        expect_read(8'h05, 16'h0000, "state");
        expect_read(8'h07, 16'h0000, "steps");
        expect_read(8'h08, 16'h0000, "last reading");
        expect_read(8'h09, 16'h0010, "minimum reading");
        expect_read(8'h0a, 16'hfff0, "maximum reading");
        expect_read(8'h0b, 16'h0000, "saturations");

        // mid-scale run codes before any calibration
        expect_read(8'h40, 16'h0028, "cell o1");
        expect_read(8'h44, 16'h0028, "cell o5");
        expect_read(8'h45, 16'h0018, "cell c1");
        expect_read(8'h6c, 16'h0018, "cell f8_4");
        expect_read(8'h6d, 16'h0000, "address past the cells");
        expect_read(8'h70, 16'h0004, "comparator k1");
        expect_read(8'h7f, 16'h0004, "comparator k16");
        expect_read(8'h80, 16'h0000, "unused address");

        // read and write
        h.write(8'h00, 16'hfff7);
        expect_read(8'h00, 16'h0007, "control written with every bit");
        h.write(8'h00, 16'h0000);
        h.write(8'h01, 16'h0005);
        expect_read(8'h01, 16'h0005, "band setting");
        h.check(h.band === 5'd16, "band setting reached the band without the hold bit");
        h.write(8'h00, 16'h0001);
        h.cycles(1);
        h.check(h.band === 5'd5, "band hold does not apply the band setting");
        expect_read(8'h04, 16'h1005, "band with the hold");
        h.write(8'h00, 16'h0000);
        h.cycles(1);
        h.check(h.band === 5'd16, "band not returned to the controller's code");

        // read-only and write-one-to-clear registers ignore other writes
        h.write(8'h03, 16'hffff);
        expect_read(8'h03, 16'h0000, "status after writing ones");
        h.write(8'h04, 16'hffff);
        expect_read(8'h04, 16'h1010, "band after a write");

        // the read data returns to zero after the read cycle
        h.read(8'h01, value);
        h.cycles(1);
        #1000;
        h.check(h.bus_rdata === 16'h0000, "read data held after the read cycle");

        // bias comes up after reset and the search waits for it
        h.check(h.bias_en === 1'b1, "bias not enabled after reset");
        h.check(h.pfd_rst === 1'b1 && h.pre_en === 1'b1, "PFD released before the search");
        h.finish("registers");
    end

endmodule
