// ==============================================================================
// logic_reset_tb.sv  unknown outputs of fulcrum_logic after reset
// ==============================================================================
`timescale 1ns/1ps

module logic_reset_tb;

    logic        refclk         = 1'b0;
    logic        ckdiv          = 1'b0;
    logic        rst_n          = 1'b1;
    logic        wide           = 1'b0;
    logic        bbq            = 1'b0;
    logic        late           = 1'b0;
    logic        reg_write      = 1'b0;
    logic [3:0]  reg_address    = 4'h0;
    logic [15:0] reg_write_data = 16'h0000;

    logic [15:0] reg_read_data;
    logic        bias_enable;
    logic        pump_enable;
    logic        pfd_reset;
    logic        limit;
    logic        sync;
    logic [3:0]  pre;
    logic [2:0]  icp;
    logic [3:0]  bnd;
    logic [3:0]  n;
    logic [6:0]  code;
    logic [4:0]  trim;
    logic [2:0]  m;
    logic        mld;
    logic        oe;
    logic        lock;
    logic        ref_lost;

    fulcrum_logic dut (.*);

    // ref 50 MHz, ckdiv 44.4 MHz (800 MHz divided by 18)
    always #10     refclk = !refclk;
    always #11.25  ckdiv  = !ckdiv;

    // ------------------------------------------------------------------------
    // unknown bits per output
    // ------------------------------------------------------------------------
    localparam int OUTPUTS = 17;

    logic [OUTPUTS-1:0] unknown = '0;

    string names [OUTPUTS] = '{
        "reg_read_data", "bias_enable", "pump_enable", "pfd_reset", "limit",
        "sync", "pre", "icp", "bnd", "n", "code", "trim", "m", "mld", "oe",
        "lock", "ref_lost"
    };

    task automatic check(input string moment);
        logic [OUTPUTS-1:0] seen;
        seen = {
            $isunknown(reg_read_data), $isunknown(bias_enable), $isunknown(pump_enable),
            $isunknown(pfd_reset), $isunknown(limit), $isunknown(sync), $isunknown(pre),
            $isunknown(icp), $isunknown(bnd), $isunknown(n), $isunknown(code),
            $isunknown(trim), $isunknown(m), $isunknown(mld), $isunknown(oe), $isunknown(lock),
            $isunknown(ref_lost)
        };
        for (int index = 0; index < OUTPUTS; index++)
            if (seen[OUTPUTS-1-index])
                $display("unknown %s %s", names[index], moment);
        unknown |= seen;
    endtask

    // ------------------------------------------------------------------------
    // reset with both clocks running, then release
    // ------------------------------------------------------------------------
    // rst_n starts high and falls at 1 ns, because a variable that starts low
    // gives the asynchronous resets no edge.
    initial begin
        #1   rst_n = 1'b0;
        #300 check("in reset");

        @(negedge refclk) rst_n = 1'b1;
        #1000 check("after release");

        // status word and an enabled sequencer
        @(negedge refclk);
        reg_write      = 1'b1;
        reg_address    = 4'h0;
        reg_write_data = 16'h0001;
        @(negedge refclk);
        reg_write      = 1'b0;
        reg_address    = 4'h8;
        #2000 check("enabled");

        $display("unknown_outputs = %0d", $countones(unknown));
        $display("done");
        $finish;
    end

endmodule
