// ------------------------------------------------------------------------
// brulat.sv  real-number model of the Brulat SRAM macro
// ------------------------------------------------------------------------
// Its parameters come from block simulations at one corner, written by
// scripts/model_bench.py; -I model/params/CORNER picks the corner.

`timescale 1ns / 1ps

module brulat (
    input  real         VDD,
    input  real         VSS,
    input  logic        RCLK,
    input  logic [3:0]  RA,
    output logic [15:0] DOUT,
    input  logic        WCLK,
    input  logic        WE,
    input  logic [3:0]  WA,
    input  logic [15:0] DIN,
    input  logic        SPEED
);

    `include "brulat_params.svh"

    // --------------------------------------------------------------------
    // Supply
    // --------------------------------------------------------------------
    // Every parameter is taken at both ends of the mode's supply range, at
    // the corner's temperature, and read at VDD from its share s of the
    // range. A time T follows its reciprocal, the speed of its path, and
    // every other parameter P a straight line:
    //
    //     s        = (VDD - VDD_LOW) / (VDD_HIGH - VDD_LOW)
    //     1 / T(s) = 1 / T_LOW + s * (1 / T_HIGH - 1 / T_LOW)
    //     P(s)     = P_LOW + s * (P_HIGH - P_LOW)
    //
    // A gate's delay goes roughly as VDD / (VDD - Vt), so its speed is
    // close to linear in VDD. Against block runs at tt in the middle of
    // each range, the access read this way was 1.1% long at 1.80 V and
    // 0.2% at 1.55 V, where a straight line in the time itself was 4.5%
    // and 2.6% long. Energies and currents were within 1.4% on a line.

    function automatic real share(input logic fast);
        return fast ? (VDD - VSS - VDD_FAST_LOW) / (VDD_FAST_HIGH - VDD_FAST_LOW)
                    : (VDD - VSS - VDD_LP_LOW) / (VDD_LP_HIGH - VDD_LP_LOW);
    endfunction

    function automatic real line(input logic fast, input real low, input real high);
        return low + share(fast) * (high - low);
    endfunction

    function automatic real speed_line(input logic fast, input real low, input real high);
        return 1.0 / (1.0 / low + share(fast) * (1.0 / high - 1.0 / low));
    endfunction

`define BRULAT_LINE(NAME) \
        (fast ? line(1'b1, NAME``_FAST_LOW, NAME``_FAST_HIGH) : line(1'b0, NAME``_LP_LOW, NAME``_LP_HIGH))
`define BRULAT_TIME(NAME) \
        (fast ? speed_line(1'b1, NAME``_FAST_LOW, NAME``_FAST_HIGH) \
              : speed_line(1'b0, NAME``_LP_LOW, NAME``_LP_HIGH))

    // --------------------------------------------------------------------
    // Read access and output hold
    // --------------------------------------------------------------------
    // From PRE_B at the spine, two paths meet at the output latch: the word
    // line and the RBL fall to the latch trip, and LAT_EN at the spine. DOUT
    // moves once both have reached it, so the access is the later of the
    // two paths, each with its own output stage. The latch path's output is
    // timed with the latch opening onto an RBL that is still falling, as in
    // the macro. Capacitance in fF times volts over current in uA gives ns.

    function automatic real clock_ns(input logic fast);
        return `BRULAT_TIME(T_CLOCK);
    endfunction

    function automatic real rbl_trip_ns(input logic fast);
        return `BRULAT_TIME(T_P) + `BRULAT_TIME(T_DRIVER)
             + `BRULAT_LINE(C_RBL) * (VDD - VSS - `BRULAT_LINE(V_TRIP)) / `BRULAT_LINE(I_READ);
    endfunction

    function automatic real rbl_path_ns(input logic fast);
        return rbl_trip_ns(fast) + `BRULAT_TIME(T_OUT_BITLINE);
    endfunction

    function automatic real latch_path_ns(input logic fast);
        return `BRULAT_TIME(T_LATCH) + `BRULAT_TIME(T_OUT_LATCH);
    endfunction

    function automatic logic rbl_sets(input logic fast);
        return rbl_path_ns(fast) > latch_path_ns(fast);
    endfunction

    function automatic real access_ns(input logic fast);
        return clock_ns(fast) + (rbl_sets(fast) ? rbl_path_ns(fast) : latch_path_ns(fast));
    endfunction

    // The earliest LAT_EN and the faster DOUT edge, because DOUT keeps its
    // old word until the latch opens.
    function automatic real hold_ns(input logic fast);
        return `BRULAT_TIME(T_HOLD);
    endfunction

    // --------------------------------------------------------------------
    // Energy in pJ
    // --------------------------------------------------------------------
    // Each cycle costs the read clocks and WCLK. A read costs one RBL fall
    // and recharge for each stored zero and one output edge for each DOUT
    // bit that changes, an enabled write its decoder, drivers and word
    // line. Each RA bit that moves costs its decode, and each write bitline
    // that rises its charge; both are paid when the input moves. The write
    // drivers hold their bitlines while WE is low, so a bitline rises only
    // when its bit's data changes while WE is high.

    function automatic real read_pj(input logic fast, input int zeros, input int rises,
                                    input int falls);
        return `BRULAT_LINE(E_CLOCK) + zeros * `BRULAT_LINE(E_ZERO)
             + rises * `BRULAT_LINE(E_RISE) + falls * `BRULAT_LINE(E_FALL);
    endfunction

    function automatic real write_pj(input logic fast, input logic enabled);
        return `BRULAT_LINE(E_WCLOCK) + (enabled ? `BRULAT_LINE(E_WRITE) : 0.0);
    endfunction

    function automatic real address_pj(input logic fast, input int moved);
        return moved * `BRULAT_LINE(E_ADDRESS);
    endfunction

    function automatic real bitline_pj(input logic fast, input int rises);
        return rises * `BRULAT_LINE(E_BITLINE);
    endfunction

    // leakage in uA, also the standby current with the clocks stopped
    function automatic real leakage_ua(input logic fast);
        return `BRULAT_LINE(I_LEAK);
    endfunction

    function automatic real leakage_pj(input logic fast, input real period);
        return leakage_ua(fast) * (VDD - VSS) * period * 1.0e-3;
    endfunction

`undef BRULAT_LINE
`undef BRULAT_TIME

    // --------------------------------------------------------------------
    // Array and port state
    // --------------------------------------------------------------------
    logic [15:0] memory [16];
    logic [15:0] word_read;
    logic [3:0]  last_address;
    logic [31:0] bitlines;
    logic        broken;
    real         rclk_rise, wclk_rise, wclk_fall;
    real         ra_change, wa_change, we_change, din_change;
    real         cycle_energy;
    int          read_count;

    initial begin
        DOUT         = 'x;
        last_address = 4'd0;
        bitlines     = 'x;
        broken       = 0;
        rclk_rise    = -1.0e9;
        wclk_rise    = -1.0e9;
        wclk_fall    = -1.0e9;
        ra_change    = -1.0e9;
        wa_change    = -1.0e9;
        we_change    = -1.0e9;
        din_change   = -1.0e9;
        cycle_energy = 0.0;
        read_count   = 0;
        for (int word = 0; word < 16; word++)
            memory[word] = 'x;
    end

    function automatic int ones(input logic [15:0] value);
        int count = 0;
        for (int index = 0; index < 16; index++)
            count += (value[index] === 1'b1);
        return count;
    endfunction

    // DOUT bits that rise or fall to reach a word; an unknown bit counts
    function automatic int rises(input logic [15:0] from, input logic [15:0] to);
        int count = 0;
        for (int index = 0; index < 16; index++)
            count += (to[index] === 1'b1 && from[index] !== 1'b1);
        return count;
    endfunction

    function automatic int falls(input logic [15:0] from, input logic [15:0] to);
        int count = 0;
        for (int index = 0; index < 16; index++)
            count += (to[index] === 1'b0 && from[index] !== 1'b0);
        return count;
    endfunction

    // an unknown bit counts as changed
    function automatic int changed(input logic [31:0] value);
        int count = 0;
        for (int index = 0; index < 32; index++)
            count += (value[index] !== 1'b0);
        return count;
    endfunction

    function automatic logic supply_ok(input logic fast);
        return share(fast) > -1.0e-5 && share(fast) < 1.0 + 1.0e-5;
    endfunction

    task automatic fault(input string reason);
        $display("brulat model %.3f ns: DOUT is X, %s", $realtime, reason);
        broken = 1;
        DOUT = 'x;
    endtask

    task automatic write_fault(input string reason);
        if (WE !== 1'b0 && !$isunknown(WA)) begin
            $display("brulat model %.3f ns: word %0d is X, %s", $realtime, WA, reason);
            memory[WA] = 'x;
        end
        else if (WE !== 1'b0) begin
            $display("brulat model %.3f ns: every word is X, %s", $realtime, reason);
            for (int word = 0; word < 16; word++)
                memory[word] = 'x;
        end
    endtask

    // --------------------------------------------------------------------
    // Input timing rules
    // --------------------------------------------------------------------
    always @(RA) begin
        ra_change = $realtime;
        cycle_energy += address_pj(SPEED, changed(RA ^ last_address));
        last_address = RA;
        if (RCLK === 1'b1 && $realtime - rclk_rise < T_RA_HOLD)
            fault("RA changed inside its hold time after RCLK rose");
    end

    always @(WA)  wa_change  = $realtime;
    always @(WE)  we_change  = $realtime;
    always @(DIN) din_change = $realtime;

    always @(WA or WE or DIN)
        if (WCLK === 1'b1)
            write_fault("a write input changed while WCLK was high");
        else if ($realtime - wclk_fall < T_W_HOLD)
            write_fault("a write input changed inside its hold time after WCLK fell");

    // write driver latches, transparent while WE is high; the power-up
    // state is unknown, so the first write pays for each bitline it may raise
    always @(WE or DIN) begin
        logic [31:0] next;
        if (WE === 1'b1)
            next = {DIN, ~DIN};
        else if (WE === 1'b0)
            next = bitlines;
        else
            next = bitlines ^ ((bitlines ^ {DIN, ~DIN}) & 32'bx);
        cycle_energy += bitline_pj(SPEED, changed(next & ~bitlines));
        bitlines = next;
    end

    always @(SPEED)
        if (RCLK !== 1'b0)
            fault("SPEED changed while RCLK was high");

    // --------------------------------------------------------------------
    // Write port
    // --------------------------------------------------------------------
    // The word line is high while WCLK is high. The model writes the word
    // as WCLK rises, because a read at the RCLK edge that coincides with
    // WCLK falling must already see it.
    always @(posedge WCLK) begin
        wclk_rise = $realtime;
        if ($realtime - wa_change < T_W_SETUP || $realtime - we_change < T_W_SETUP
                || $realtime - din_change < T_W_SETUP)
            write_fault("a write input changed inside its setup time before WCLK rose");
        cycle_energy += write_pj(SPEED, WE === 1'b1);
        if (WE === 1'b1) begin
            if ($isunknown(WA))
                for (int word = 0; word < 16; word++)
                    memory[word] = 'x;
            else
                memory[WA] = DIN;
        end
        else if (WE !== 1'b0)
            write_fault("WE unknown while WCLK rose");
    end

    always @(negedge WCLK) wclk_fall = $realtime;

    // --------------------------------------------------------------------
    // Read port
    // --------------------------------------------------------------------
    // DOUT keeps its word until the hold time, its changing bits are
    // unknown until the access time, and it then holds the new word.
    task automatic drive_dout(input logic [15:0] previous, input logic [15:0] word,
                              input real hold, input real access, input int cycle);
        #(hold);
        if (read_count == cycle && !broken)
            DOUT = previous ^ ((previous ^ word) & 16'bx);
        #(access - hold);
        if (read_count == cycle && !broken)
            DOUT = word;
    endtask

    // a write that starts before the read word line is off may reach it
    always @(negedge RCLK)
        if (WCLK === 1'b1 && wclk_rise > rclk_rise && $realtime - wclk_rise > T_WCLK_LEAD)
            fault("WCLK rose more than its lead before RCLK fell");

    always @(posedge RCLK) begin
        if (rclk_rise > 0.0) begin
            cycle_energy += leakage_pj(SPEED, $realtime - rclk_rise);
            $display("model cycle %0d energy_pj = %.5f", read_count - 1, cycle_energy);
        end
        rclk_rise = $realtime;
        cycle_energy = 0.0;
        broken = 0;

        if ($isunknown(SPEED))
            fault("SPEED is unknown");
        else if (!supply_ok(SPEED))
            fault($sformatf("VDD %.3f V is outside the range of %s mode", VDD - VSS,
                            SPEED ? "fast" : "low-power"));
        else if ($realtime - ra_change < T_RA_SETUP)
            fault("RA changed inside its setup time before RCLK rose");
        else if ($isunknown(RA))
            fault("RA is unknown");

        read_count++;
        if (!broken) begin
            // the word from before this cycle's write
            word_read = memory[RA];
            cycle_energy += read_pj(SPEED, 16 - ones(word_read), rises(DOUT, word_read),
                                    falls(DOUT, word_read));
            fork
                drive_dout(DOUT, word_read, hold_ns(SPEED), access_ns(SPEED), read_count);
            join_none
        end
    end

    // --------------------------------------------------------------------
    // Figures
    // --------------------------------------------------------------------
    task automatic report();
        $display("model corner = %s", CORNER);
        $display("model temp_c = %.1f", TEMP_C);
        $display("model vdd = %.4f", VDD - VSS);
        $display("model mode = %0s", SPEED ? "fast" : "lp");
        $display("model access_ns = %.4f", access_ns(SPEED));
        $display("model hold_ns = %.4f", hold_ns(SPEED));
        $display("model access_set_by = %s", rbl_sets(SPEED) ? "RBL" : "LAT_EN");
        $display("model rbl_path_ns = %.4f", clock_ns(SPEED) + rbl_path_ns(SPEED));
        $display("model latch_path_ns = %.4f", clock_ns(SPEED) + latch_path_ns(SPEED));
        $display("model standby_ua = %.4f", leakage_ua(SPEED));
    endtask

endmodule
