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
    // Read access and output hold
    // --------------------------------------------------------------------
    // From PRE_B at the spine, two paths meet at the output latch: the word
    // line and the RBL fall to the latch trip, and LAT_EN at the spine. The
    // later one starts the latch and the DOUT driver. Capacitance in fF
    // times volts over current in uA gives ns.

    function automatic real clock_ns(input logic fast);
        return fast ? T_CLOCK_FAST : T_CLOCK_LP;
    endfunction

    function automatic real rbl_trip_ns(input logic fast);
        return fast ? T_P_FAST + T_DRIVER_FAST + C_RBL_FAST * (VDD_FAST - V_TRIP_FAST) / I_READ_FAST
                    : T_P_LP   + T_DRIVER_LP   + C_RBL_LP   * (VDD_LP   - V_TRIP_LP)   / I_READ_LP;
    endfunction

    function automatic real latch_ns(input logic fast);
        return fast ? T_LATCH_FAST : T_LATCH_LP;
    endfunction

    function automatic logic rbl_sets(input logic fast);
        return rbl_trip_ns(fast) > latch_ns(fast);
    endfunction

    function automatic real output_ns(input logic fast);
        if (rbl_sets(fast))
            return fast ? T_OUT_BITLINE_FAST : T_OUT_BITLINE_LP;
        return fast ? T_OUT_LATCH_FAST : T_OUT_LATCH_LP;
    endfunction

    function automatic real access_ns(input logic fast);
        return clock_ns(fast) + (rbl_sets(fast) ? rbl_trip_ns(fast) : latch_ns(fast))
             + output_ns(fast);
    endfunction

    // The earliest LAT_EN and the faster DOUT edge, because DOUT keeps its
    // old word until the latch opens on an RBL that has already settled.
    function automatic real hold_ns(input logic fast);
        return fast ? T_HOLD_FAST : T_HOLD_LP;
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

    function automatic real supply(input logic fast);
        return fast ? VDD_FAST : VDD_LP;
    endfunction

    function automatic real read_pj(input logic fast, input int zeros, input int rises,
                                    input int falls);
        return (fast ? E_CLOCK_FAST : E_CLOCK_LP)
             + zeros * (fast ? E_ZERO_FAST : E_ZERO_LP)
             + rises * (fast ? E_RISE_FAST : E_RISE_LP)
             + falls * (fast ? E_FALL_FAST : E_FALL_LP);
    endfunction

    function automatic real write_pj(input logic fast, input logic enabled);
        return (fast ? E_WCLOCK_FAST : E_WCLOCK_LP)
             + (enabled ? (fast ? E_WRITE_FAST : E_WRITE_LP) : 0.0);
    endfunction

    function automatic real address_pj(input logic fast, input int moved);
        return moved * (fast ? E_ADDRESS_FAST : E_ADDRESS_LP);
    endfunction

    function automatic real bitline_pj(input logic fast, input int rises);
        return rises * (fast ? E_BITLINE_FAST : E_BITLINE_LP);
    endfunction

    function automatic real leakage_pj(input logic fast, input real period);
        return (fast ? I_LEAK_FAST : I_LEAK_LP) * supply(fast) * period * 1.0e-3;
    endfunction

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
        real vdd;
        vdd = VDD - VSS;
        return fast ? (vdd > 1.62 - 1.0e-6 && vdd < 1.98 + 1.0e-6)
                    : (vdd > 1.45 - 1.0e-6 && vdd < 1.65 + 1.0e-6);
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
        $display("model access_fast_ns = %.4f", access_ns(1'b1));
        $display("model access_lp_ns = %.4f", access_ns(1'b0));
        $display("model hold_fast_ns = %.4f", hold_ns(1'b1));
        $display("model hold_lp_ns = %.4f", hold_ns(1'b0));
        $display("model access_fast_set_by = %s", rbl_sets(1'b1) ? "RBL" : "LAT_EN");
        $display("model access_lp_set_by = %s", rbl_sets(1'b0) ? "RBL" : "LAT_EN");
        $display("model standby_ua = %.4f", I_STANDBY_UA);
    endtask

endmodule
