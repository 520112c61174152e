// Horam wake sequence stimulus
`timescale 1ns/1ps

module wake_sequence;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        sleep = 1'b1;
  logic        req = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] wdata = 16'h0000;
  logic        ready;
  logic [15:0] rdata;
  logic        rvalid;
  logic        mem_pd;
  logic        mem_cs;
  logic        mem_we;
  logic [3:0]  mem_a;
  logic [15:0] mem_d;
  logic [15:0] mem_q = 16'h0000;

  string       path;
  int          trace;

  horam_ctrl ctrl (
    .clk, .rst_n, .sleep, .req, .we, .addr, .wdata,
    .ready, .rdata, .rvalid,
    .mem_pd, .mem_cs, .mem_we, .mem_a, .mem_d, .mem_q
  );

  // Return the wake bench's checkerboard 4 ns after a read edge, held as Q is
  always @(posedge clk)
    if (mem_cs && !mem_we)
      mem_q <= #4 (mem_a[0] ? 16'h5555 : 16'hAAAA);

  // Run the clock as the benches do, rising at 5 ns and every 10 ns after
  always #5 clk = ~clk;

  // Trace every change
  task automatic sample();
    $fdisplay(trace, "%0.3f %b %b %b %b %b %b %b %b",
              $realtime, clk, rst_n, sleep, req, ready, mem_pd, mem_cs, rvalid);
  endtask

  always @(clk, rst_n, sleep, req, ready, mem_pd, mem_cs, rvalid)
    if (trace != 0)
      sample();

  // Play the wake bench's sequence: reset, wake, read words 15 and 14
  initial begin
    if (!$value$plusargs("trace=%s", path)) begin
      $display("error: wake_sequence: give +trace=FILE");
      $finish;
    end
    trace = $fopen(path, "w");
    if (trace == 0) begin
      $display("error: wake_sequence: cannot write %0s", path);
      $finish;
    end
    $fdisplay(trace, "time_ns clk rst_n sleep req ready mem_pd mem_cs rvalid");
    sample();

    #0.5 rst_n = 1'b0;
    #11.6 rst_n = 1'b1;
    @(posedge clk);
    sleep <= 1'b0;
    req   <= 1'b1;
    addr  <= 4'd15;
    @(posedge clk);
    addr  <= 4'd14;
    @(posedge clk);
    req   <= 1'b0;
    repeat (4) @(posedge clk);
    #1;

    $fclose(trace);
    $display("wake_sequence: wrote %0s", path);
    $finish;
  end

endmodule
