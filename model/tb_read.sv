// ------------------------------------------------------------------------
// tb_read.sv  the read benches' cycles on the model
// ------------------------------------------------------------------------
// Each line of the vector file is one cycle, seven hex digits: read word,
// 1 where the cycle does not write, write word and data. Pins move as in the transistor
// benches: RCLK rises at 20 ns plus whole periods, WCLK is its complement,
// RA, WA, WE and DIN move 0.5 ns after each RCLK rise.

`timescale 1ns / 1ps

module tb_read;

    localparam real START  = 20.0;
    localparam real LAUNCH = 0.5;
    localparam real PERIOD = `PERIOD;

    real         vdd = `SUPPLY;
    real         vss = 0.0;
    logic        rclk = 0, wclk = 0, we = 0, speed = `SPEED;
    logic [3:0]  ra = 0, wa = 0;
    logic [15:0] din = 0;
    wire  [15:0] dout;

    logic [27:0] vectors [`CYCLES];
    real         edge_time, first_change, last_change;

    brulat dut (.VDD(vdd), .VSS(vss), .RCLK(rclk), .RA(ra), .DOUT(dout), .WCLK(wclk), .WE(we),
                .WA(wa), .DIN(din), .SPEED(speed));

    always @(dout) begin
        if (first_change < edge_time)
            first_change = $realtime;
        last_change = $realtime;
    end

    task automatic launch(input int cycle);
        we  = !vectors[cycle][20];
        wa  = vectors[cycle][19:16];
        din = vectors[cycle][15:0];
    endtask

    initial begin
        $readmemh(`VECTORS, vectors);
        ra = vectors[0][27:24];
        #(START);
        for (int cycle = 0; cycle < `CYCLES; cycle++) begin
            edge_time = $realtime;
            first_change = -1.0;
            last_change = edge_time;
            rclk = 1;
            #(LAUNCH);
            launch(cycle);
            if (cycle + 1 < `CYCLES)
                ra = vectors[cycle + 1][27:24];
            #(PERIOD / 2 - LAUNCH);
            rclk = 0;
            wclk = 1;
            #(PERIOD / 2);
            wclk = 0;
            $display("model cycle %0d access_ns = %.4f", cycle, last_change - edge_time);
            if (first_change >= edge_time)
                $display("model cycle %0d hold_ns = %.4f", cycle, first_change - edge_time);
        end

        // one more edge closes the energy of the last cycle
        rclk = 1;
        #(PERIOD / 2);
        rclk = 0;
        dut.report();
        $finish;
    end

endmodule
