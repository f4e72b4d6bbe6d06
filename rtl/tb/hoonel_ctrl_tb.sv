// ==============================================================================
// hoonel_ctrl_tb.sv    self-checking testbench for the view controller
// ==============================================================================

`timescale 1ns / 1ps

module hoonel_ctrl_tb;

    localparam int NORMAL   = 0;
    localparam int BYPASS   = 1;
    localparam int BANDPASS = 2;
    localparam int REPLICA  = 3;

    logic rst_n;
    logic strobe;
    wire  en_n2;
    wire  en_vin;
    wire  en_nbp;
    wire  en_irep;

    hoonel_ctrl dut (
        .rst_n   (rst_n),
        .strobe  (strobe),
        .en_n2   (en_n2),
        .en_vin  (en_vin),
        .en_nbp  (en_nbp),
        .en_irep (en_irep)
    );

    int failures              = 0;
    int reset_unknown_outputs = 0;
    int checks                = 0;

    // Reference model
    int model_view = NORMAL;
    bit model_open = 0;

    function automatic logic [3:0] expected();
        if (model_open) return 4'b0000;
        case (model_view)
            NORMAL:   return 4'b1000;
            BYPASS:   return 4'b0100;
            BANDPASS: return 4'b0010;
            default:  return 4'b1001;
        endcase
    endfunction

    function automatic logic [3:0] actual();
        return {en_n2, en_vin, en_nbp, en_irep};
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t ns: %s (en_n2 en_vin en_nbp en_irep = %b, expected %b, view %0d)",
                 $time, what, actual(), expected(), model_view);
    endtask

    task automatic check(input string where);
        checks++;
        if (actual() !== expected()) fail(where);
    endtask

    // Reset is checked for unknown outputs as well as for the NORMAL view
    task automatic check_reset(input string where);
        logic [3:0] outputs;
        outputs = actual();
        for (int i = 0; i < 4; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) reset_unknown_outputs++;
        check(where);
    endtask

    // Stimulus steps
    task automatic rise(input string where);
        strobe = 1;
        if (rst_n) begin
            model_view = (model_view + 1) % 4;
            model_open = 1;
        end
        #5 check({where, ", after rising strobe"});
        #45 check({where, ", strobe high"});
    endtask

    task automatic fall(input string where);
        strobe = 0;
        if (rst_n) model_open = 0;
        #5 check({where, ", after falling strobe"});
        #45 check({where, ", strobe low"});
    endtask

    task automatic assert_reset(input string where);
        rst_n = 0;
        model_view = NORMAL;
        model_open = 0;
        #1 check_reset({where, ", reset asserted"});
        #9;
    endtask

    task automatic release_reset(input string where);
        rst_n = 1;
        #5 check({where, ", reset released"});
        #45;
    endtask

    task automatic go_to(input int view);
        assert_reset("go_to");
        release_reset("go_to");
        for (int i = 0; i < view; i++) begin
            rise("go_to");
            fall("go_to");
        end
    endtask

    // Glitch and overlap monitor
    // Every change of any enable is inspected in zero time, so a delta-cycle
    // overlap between two views is caught as well.
    logic [3:0] previous = 4'bxxxx;
    bit reset_seen = 0;

    always @(en_n2 or en_vin or en_nbp or en_irep) begin
        logic [3:0] now;
        now = actual();
        if (reset_seen && $isunknown(now))
            fail("monitor: enable unknown");
        if ((now[2] === 1'b1 && (now[3] === 1'b1 || now[1] === 1'b1 || now[0] === 1'b1))
         || (now[1] === 1'b1 && (now[3] === 1'b1 || now[0] === 1'b1)))
            fail("monitor: two conflicting gates closed");
        if (strobe === 1'b1 && rst_n === 1'b1 && (now & ~previous) !== 4'b0000)
            fail("monitor: gate closed while strobe is high");
        previous = now;
    end

    // Armed one time unit after reset falls, once the enables have left X in
    // whatever order the simulator settles the reset's delta cycles
    always @(negedge rst_n) #1 reset_seen = 1;

    initial begin
        // Power-up reset with the strobe unknown, then strobe edges held off by reset
        rst_n  = 0;
        strobe = 1'bx;
        #10 check_reset("power-up, strobe unknown");
        strobe = 1;
        #10 check_reset("reset, strobe rising");
        strobe = 0;
        #10 check_reset("reset, strobe falling");
        release_reset("power-up");

        // Three full view cycles
        for (int cycle = 0; cycle < 3; cycle++)
            for (int step = 0; step < 4; step++) begin
                rise($sformatf("cycle %0d step %0d", cycle, step));
                fall($sformatf("cycle %0d step %0d", cycle, step));
            end

        // Reset in every view, strobe low
        for (int view = 0; view < 4; view++) begin
            go_to(view);
            assert_reset($sformatf("view %0d, strobe low", view));
            release_reset($sformatf("view %0d, strobe low", view));
            rise($sformatf("view %0d, first strobe after reset", view));
            fall($sformatf("view %0d, first strobe after reset", view));
        end

        // Reset while strobe is high, released while high
        for (int view = 0; view < 4; view++) begin
            go_to(view);
            strobe = 1;
            model_view = (model_view + 1) % 4;
            model_open = 1;
            #5 check($sformatf("view %0d, gates open before reset", view));
            assert_reset($sformatf("view %0d, strobe high", view));
            release_reset($sformatf("view %0d, strobe high", view));
            fall($sformatf("view %0d, strobe falls after release", view));
            rise($sformatf("view %0d, first strobe after release", view));
            fall($sformatf("view %0d, first strobe after release", view));
        end

        // Reset while strobe is high, held until strobe is low
        for (int view = 0; view < 4; view++) begin
            go_to(view);
            strobe = 1;
            model_view = (model_view + 1) % 4;
            model_open = 1;
            #5 check($sformatf("view %0d, gates open before long reset", view));
            assert_reset($sformatf("view %0d, long reset, strobe high", view));
            strobe = 0;
            #5 check_reset($sformatf("view %0d, long reset, strobe falls", view));
            release_reset($sformatf("view %0d, long reset", view));
            rise($sformatf("view %0d, first strobe after long reset", view));
            fall($sformatf("view %0d, first strobe after long reset", view));
        end

        // Short glitch-free strobe pulses
        go_to(NORMAL);
        for (int step = 0; step < 8; step++) begin
            strobe = 1;
            model_view = (model_view + 1) % 4;
            model_open = 1;
            #1 check($sformatf("short pulse %0d high", step));
            strobe = 0;
            model_open = 0;
            #1 check($sformatf("short pulse %0d low", step));
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", reset_unknown_outputs);
        $display("bench complete");
        $finish;
    end

    initial begin
        #1_000_000;
        $display("FAIL bench timed out");
        $fatal(1);
    end

endmodule
