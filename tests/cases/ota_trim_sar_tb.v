// Testbench of ota_trim_sar with a model comparator

`default_nettype none

module ota_trim_sar_tb;

    parameter integer SETTLE = 5;
    // clocks after a change of trim or cal before the model comparator is right
    parameter integer DELAY = 1;
    // 1: a higher code lowers outp - outn, as the DAC on n1p and M6 give
    parameter integer CODE_LOWERS_OUT = 1;

    localparam integer SEARCH = 5 * SETTLE;

    reg        clk = 1'b0;
    reg        rst_n = 1'b0;
    reg        start = 1'b0;
    reg        comp = 1'b0;
    wire [4:0] trim;
    wire       cal;
    wire       done;

    ota_trim_sar #(.SETTLE_CYCLES(SETTLE)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .comp(comp),
        .trim(trim), .cal(cal), .done(done)
    );

    always #5 clk = !clk;

    // model comparator
    // The null point is given in sixteenths of a code, and the answer is
    // inverted until DELAY falling edges have passed since trim or cal moved.
    integer   offset = 0;
    integer   since = 0;
    reg [5:0] seen = 6'bx;
    wire signed [31:0] level = 16 * $signed({1'b0, trim});
    wire signed [31:0] difference = CODE_LOWERS_OUT ? offset - level : level - offset;

    always @(negedge clk) begin
        if ({cal, trim} !== seen) begin
            seen = {cal, trim};
            since = 1;
        end else if (since < DELAY) begin
            since = since + 1;
        end
        comp <= (since >= DELAY) ? difference > 0 : !(difference > 0);
    end

    // disturbances of the first search
    integer reset_at = -1;
    integer start_at = -1;
    integer reset_after = 0;
    integer hold_start = 0;
    reg     interrupted;

    // One search. cycles counts the rising edges from the one that takes
    // start to the one that raises done.
    task automatic search(output integer cycles);
        begin
            interrupted = 1'b0;
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = hold_start != 0;
            cycles = 0;
            while (!done && cycles < 4 * SEARCH + 10 && !interrupted) begin
                @(negedge clk);
                cycles = cycles + 1;
                start = hold_start != 0 || cycles == start_at;

                if (cycles == reset_at) begin
                    rst_n = 1'b0;
                    #1 $display("result stage=reset cal=%0d done=%0d trim=%0d", cal, done, trim);
                    @(negedge clk) rst_n = 1'b1;
                    repeat (SEARCH + 5) @(negedge clk);
                    $display("result stage=idle cal=%0d done=%0d trim=%0d", cal, done, trim);
                    interrupted = 1'b1;
                end
            end
            start = hold_start != 0;
            reset_at = -1;
            start_at = -1;
        end
    endtask

    reg [1023:0] path;
    integer      file;
    integer      cycles;

    initial begin
        if (!$value$plusargs("offsets=%s", path))
            $fatal(1, "no +offsets= file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot read %0s", path);
        if (!$value$plusargs("reset_at=%d", reset_at))
            reset_at = -1;
        if (!$value$plusargs("start_at=%d", start_at))
            start_at = -1;
        if (!$value$plusargs("reset_after=%d", reset_after))
            reset_after = 0;
        if (!$value$plusargs("hold_start=%d", hold_start))
            hold_start = 0;

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        while ($fscanf(file, "%d", offset) == 1) begin
            search(cycles);
            if (interrupted)
                search(cycles);

            // done and the code must hold after the search
            repeat (3) @(negedge clk);
            $display("result stage=search offset=%0d code=%0d done=%0d cal=%0d cycles=%0d",
                     offset, trim, done, cal, cycles);
            start = 1'b0;

            if (reset_after != 0) begin
                @(negedge clk) rst_n = 1'b0;
                #1 $display("result stage=cleared cal=%0d done=%0d trim=%0d", cal, done, trim);
                @(negedge clk) rst_n = 1'b1;
                reset_after = 0;
            end
        end
        $fclose(file);
        $finish;
    end

endmodule

`default_nettype wire
