// Horam controller testbench
`timescale 1ns/1ps

module horam_ctrl_tb;

  parameter int MODE = 0;
  parameter int FLIP = 0;

  localparam int WAKE = 1;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [0:17] pins_in;
  logic [0:31] pins_out;

  logic        pd;
  logic        cs;
  logic        mem_we;
  logic [3:0]  a;
  logic [15:0] d;
  logic        done;
  logic [7:0]  errors;
  logic [15:0] q;
  logic [15:0] sense;
  logic [15:0] cells [0:15];

  int          failures = 0;
  int          accesses = 0;
  int          pd_rises = 0;
  realtime     last_rise = -1.0;
  realtime     pd_fall = -1.0;
  realtime     last_read = -100.0;
  bit          first_after_wake = 1'b0;
  bit          pd_settled = 1'b0;
  int          pd_checks = 0;

  horam_host #(.MODE(MODE)) host (.pins_in, .pins_out);

  // Unpack the pins
  assign pd     = ~pins_out[0];
  assign cs     = pins_out[1];
  assign mem_we = pins_out[2];
  assign done   = pins_out[23];

  always_comb begin
    for (int i = 0; i < 4; i++)
      a[i] = pins_out[3 + i];
    for (int i = 0; i < 16; i++)
      d[i] = pins_out[7 + i];
    for (int i = 0; i < 8; i++)
      errors[i] = pins_out[24 + i];
  end

  always_comb begin
    pins_in[0:1] = {clk, rst_n};
    for (int i = 0; i < 16; i++)
      pins_in[2 + i] = q[i];
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s", $realtime, what);
  endtask

  // Run the clock at 100 MHz and release reset while it is low
  always #5 clk = ~clk;

  initial begin
    #32 rst_n = 1'b1;
  end

  // Model the macro
  // Q holds between reads and is clamped low in power-down. A read puts
  // its data out 3 ns after the edge.
  initial begin
    sense = 16'h0000;
    for (int w = 0; w < 16; w++)
      cells[w] = (MODE == WAKE) ? (w[0] ? 16'h5555 : 16'hAAAA) : 16'hxxxx;
  end

  assign q = (pd === 1'b0) ? sense : 16'h0000;

  always @(posedge clk) begin
    last_rise = $realtime;
    if (cs !== 1'b0) begin
      accesses++;
      if (cs !== 1'b1 || pd !== 1'b0 || (^{mem_we, a}) === 1'bx)
        fail("access with an unknown or powered-down pin");
      else if ($realtime - pd_fall < 9.9)
        fail("access in the cycle that lowers PD");
      if (first_after_wake && $realtime - pd_fall > 10.1)
        fail("first access later than one cycle after PD falls");
      first_after_wake = 1'b0;
      if (mem_we === 1'b1) begin
        cells[a] = d;
      end else begin
        last_read = $realtime;
        sense <= #3 cells[a] ^ ((FLIP != 0 && a == 4'd5) ? 16'h0010 : 16'h0000);
      end
    end
  end

  // Check the pin timing
  always @(mem_we or a or d) begin
    if (clk === 1'b1 && $realtime > 0)
      fail("data path pin moved while clk is high");
  end

  always @(cs) begin
    if (clk === 1'b1 && rst_n === 1'b1)
      fail("CS moved while clk is high");
  end

  // Check the pins in power-down
  // pd_settled covers every moment at which PD has been high since the
  // previous falling edge: it is set just after such an edge, once the
  // controller's falling-edge outputs have settled, and cleared as PD falls.
  always @(negedge clk) begin
    if (pd === 1'b1) begin
      #0.1;
      if (pd === 1'b1) begin
        pd_settled = 1'b1;
        pd_checks++;
      end
    end
  end

  always @(pd) begin
    if (pd !== 1'b1)
      pd_settled = 1'b0;
  end

  always @(pd_settled or mem_we or a or d) begin
    if (pd_settled && {mem_we, a, d} !== 21'd0)
      fail($sformatf("data path pin not low in power-down (WE %b, A %h, D %h)", mem_we, a, d));
  end

  always @(pd) begin
    if (rst_n === 1'b1 && $realtime != last_rise)
      fail("PD moved away from a rising edge");
    if (pd === 1'b0) begin
      pd_fall = $realtime;
      first_after_wake = 1'b1;
    end
    if (pd === 1'b1 && rst_n === 1'b1) begin
      pd_rises++;
      if ($realtime - last_read < 20.0)
        fail("PD rose before the last read was captured");
    end
  end

  // Check ready around power-down
  always @(posedge clk) begin
    if (rst_n === 1'b1 && host.ctrl.mem_pd === 1'b1 && host.ctrl.ready !== !host.ctrl.sleep)
      fail("ready is not the inverse of sleep in power-down");
  end

  // Finish, then reset during a write while clk is high
  initial begin
    logic [3:0]  held_a;
    logic [15:0] held_d;
    logic [7:0]  host_errors;

    fork
      wait (done === 1'b1);
      #3000 fail("host never finished");
    join_any
    host_errors = errors;

    if (FLIP == 0 && host_errors !== 8'd0)
      fail($sformatf("host counted %0d bit errors", host_errors));
    if (FLIP != 0 && (host_errors === 8'd0 || (^host_errors) === 1'bx))
      fail("host missed a corrupted bit");
    if (accesses == 0)
      fail("no access reached the macro");
    if (MODE == 0 && pd_rises != 1)
      fail($sformatf("expected one power-down in the pattern, saw %0d", pd_rises));
    if (pd_checks == 0)
      fail("no falling edge in power-down, so the pin levels were never checked");

    // Ask for power-down with a read in flight
    // The host counts the extra read as unexpected, so its error count is
    // taken above.
    @(negedge clk);
    force host.sleep = 1'b0;
    force host.req = 1'b1;
    force host.we = 1'b0;
    force host.addr = 4'd3;
    @(posedge clk);
    #1;
    force host.req = 1'b0;
    force host.sleep = 1'b1;
    repeat (4)
      @(posedge clk);
    #1;
    if (pd !== 1'b1)
      fail("no power-down after the read");

    @(negedge clk);
    force host.sleep = 1'b0;
    force host.req = 1'b1;
    force host.we = 1'b1;
    force host.addr = 4'd9;
    force host.wdata = 16'h1234;
    @(negedge clk);
    @(posedge clk);
    #2;
    held_a = a;
    held_d = d;
    rst_n = 1'b0;
    #0.1;
    if (pd !== 1'b1 || cs !== 1'b0)
      fail("reset did not force PD high and CS low at once");
    if (a !== held_a || d !== held_d)
      fail("reset moved the data path while clk is high");
    @(negedge clk);
    #0.1;
    if (mem_we !== 1'b0 || a !== 4'd0 || d !== 16'd0)
      fail("data path not reset at the falling edge");

    $display("%s: mode %0d flip %0d, %0d accesses, %0d power-down edges, %0d host bit errors, %0d failures",
             failures == 0 ? "PASS" : "FAIL", MODE, FLIP, accesses, pd_checks,
             host_errors, failures);
    $finish;
  end

endmodule
