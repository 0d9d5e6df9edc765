// mac12 testbench
`timescale 1ns/10ps

module mac12_tb;
    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg clr = 1'b0;
    reg [11:0] a = 12'd0;
    reg [11:0] b = 12'd0;
    wire [31:0] acc;

    mac12 dut (.clk(clk), .rst_n(rst_n), .clr(clr), .a(a), .b(b), .acc(acc));

    always #5 clk = ~clk;

    reg [8*512-1:0] path;
    integer file, count, cycle, fields, passed, failed;
    reg [3:0] next_rst_n, next_clr;
    reg [11:0] next_a, next_b;
    reg [31:0] want;

    // Run the bench with vvp -N, which turns the $stop(0) of a failure into exit code 1.
    task close;
        begin
            $display("%0d passed, %0d failed", passed, failed);
            if (failed != 0)
                $stop(0);
            $finish(0);
        end
    endtask

    initial begin
        passed = 0;
        failed = 0;

        // open the vectors
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("error: no +vectors=FILE given");
            failed = 1;
            close;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %0s", path);
            failed = 1;
            close;
        end
        if ($fscanf(file, "%d\n", count) != 1 || count < 1) begin
            $display("error: %0s does not start with a cycle count", path);
            failed = 1;
            close;
        end
        $display("running %0d cycles from %0s", count, path);

        // drive on the falling edge, check after the rising edge
        for (cycle = 0; cycle < count; cycle = cycle + 1) begin
            fields = $fscanf(file, "%h %h %h %h %h\n", next_rst_n, next_clr, next_a, next_b, want);
            if (fields != 5) begin
                $display("error: line %0d of %0s is unreadable", cycle + 2, path);
                failed = failed + 1;
                close;
            end
            rst_n = next_rst_n[0];
            clr = next_clr[0];
            a = next_a;
            b = next_b;
            @(negedge clk);
            if (acc === want) begin
                passed = passed + 1;
            end else begin
                failed = failed + 1;
                if (failed <= 10)
                    $display("cycle %0d: acc %h, expected %h (rst_n %b clr %b a %h b %h)",
                             cycle, acc, want, rst_n, clr, a, b);
            end
        end
        close;
    end
endmodule
