// Horam bench host
`timescale 1ns/1ps

module horam_host #(
  parameter int MODE = 0
) (
  input  logic [0:17] pins_in,
  output logic [0:31] pins_out
);

  localparam int PATTERN = 0;
  localparam int WAKE    = 1;
  localparam int POWER   = 2;
  localparam int FLIP    = 3;

  logic        clk;
  logic        rst_n;
  logic [15:0] mem_q;
  logic        sleep;
  logic        req;
  logic        we;
  logic [3:0]  addr;
  logic [15:0] wdata;
  logic        ready;
  logic [15:0] rdata;
  logic        rvalid;
  logic        mem_pd;
  logic        mem_cs;
  logic        mem_we;
  logic [3:0]  mem_a;
  logic [15:0] mem_d;
  logic        done;
  logic [7:0]  errors;

  logic [15:0] shadow [0:15];
  logic [15:0] expected [0:63];
  int          head;
  int          tail;
  int          reads;
  int          bit_errors;

  horam_ctrl ctrl (
    .clk, .rst_n, .sleep, .req, .we, .addr, .wdata,
    .ready, .rdata, .rvalid,
    .mem_pd, .mem_cs, .mem_we, .mem_a, .mem_d, .mem_q
  );

  // Map the pins
  always_comb begin
    for (int i = 0; i < 16; i++)
      mem_q[i] = pins_in[2 + i];
  end

  // Send PD inverted, to an inverting pin driver
  // The simulator's digital outputs start at 0 before the first event, so
  // PD_N at 0 keeps the header off from the first instant of the run.
  always_comb begin
    pins_out[0] = ~mem_pd;
    pins_out[1] = mem_cs;
    pins_out[2] = mem_we;
    for (int i = 0; i < 4; i++)
      pins_out[3 + i] = mem_a[i];
    for (int i = 0; i < 16; i++)
      pins_out[7 + i] = mem_d[i];
    pins_out[23] = done;
    for (int i = 0; i < 8; i++)
      pins_out[24 + i] = errors[i];
  end

  // Keep the last defined level of clk and rst_n
  // The bridges pass an unknown level while a ramp crosses their window,
  // and 0 -> x -> 1 would count as two rising edges.
  always @(pins_in[0]) begin
    if (pins_in[0] === 1'b1)
      clk = 1'b1;
    else if (pins_in[0] === 1'b0)
      clk = 1'b0;
  end

  always @(pins_in[1]) begin
    if (pins_in[1] === 1'b1)
      rst_n = 1'b1;
    else if (pins_in[1] === 1'b0)
      rst_n = 1'b0;
  end

  // Give the controller a reset edge just after time 0
  initial begin
    clk = 1'b0;
    rst_n = 1'b1;
    #0.001;
    rst_n = (pins_in[1] === 1'b1);
  end

  function automatic logic [15:0] checkerboard(input int word);
    return word[0] ? 16'h5555 : 16'hAAAA;
  endfunction

  task automatic count_errors(input int count);
    bit_errors = bit_errors + count;
    errors = (bit_errors > 255) ? 8'd255 : bit_errors[7:0];
  endtask

  // Send one request and wait until it is taken
  task automatic access(input logic write, input logic [3:0] word, input logic [15:0] data);
    req   <= 1'b1;
    we    <= write;
    addr  <= word;
    wdata <= write ? data : 16'h0000;
    @(posedge clk);
    while (!ready)
      @(posedge clk);
    if (write) begin
      shadow[word] = data;
    end else begin
      expected[tail] = shadow[word];
      tail = tail + 1;
    end
  endtask

  task automatic idle(input int count);
    req <= 1'b0;
    we  <= 1'b0;
    repeat (count)
      @(posedge clk);
  endtask

  // Check every read against the shadow copy
  always @(negedge clk) begin
    if (rvalid !== 1'b0) begin
      reads = reads + 1;
      if (rvalid !== 1'b1 || head == tail) begin
        count_errors(16);
      end else begin
        for (int i = 0; i < 16; i++)
          if (rdata[i] !== expected[head][i])
            count_errors(1);
        head = head + 1;
      end
    end
  end

  // Play the sequence
  initial begin
    sleep      = 1'b1;
    req        = 1'b0;
    we         = 1'b0;
    addr       = 4'd0;
    wdata      = 16'h0000;
    done       = 1'b0;
    errors     = 8'd0;
    head       = 0;
    tail       = 0;
    reads      = 0;
    bit_errors = 0;
    for (int w = 0; w < 16; w++)
      shadow[w] = (MODE == WAKE) ? checkerboard(w) : 16'hxxxx;

    // Wake at the second rising edge after reset
    #0.002;
    wait (rst_n === 1'b1);
    @(posedge clk);
    sleep <= 1'b0;

    case (MODE)
      PATTERN: begin
        for (int w = 0; w < 16; w++)
          access(1'b1, w[3:0], checkerboard(w));
        sleep <= 1'b1;
        idle(6);
        sleep <= 1'b0;
        for (int w = 0; w < 16; w++)
          access(1'b0, w[3:0], 16'h0000);
        for (int w = 0; w < 16; w++)
          access(1'b1, w[3:0], ~checkerboard(w));
        for (int w = 0; w < 16; w++)
          access(1'b0, w[3:0], 16'h0000);
      end
      WAKE: begin
        for (int w = 15; w >= 0; w--)
          access(1'b0, w[3:0], 16'h0000);
      end
      POWER: begin
        // Step the address by 7 and swap the data phase every write
        for (int k = 0; k < 10; k++) begin
          logic [3:0]  word;
          logic [15:0] data;
          word = 4'(k * 7);
          data = (k[0] ? 16'hAAAA : 16'h5555) ^ (16'h0101 << (k % 8));
          access(1'b1, word, data);
          access(1'b0, word, 16'h0000);
        end
      end
      FLIP: begin
        // Write each word with the inverse of what it holds, then read it,
        // so every write moves all 16 D pins and flips 16 cells, and every
        // read after the first moves all 16 Q pins
        for (int k = 0; k < 8; k++) begin
          logic [3:0] word;
          word = 4'(k);
          access(1'b1, word, ~checkerboard(k));
          access(1'b0, word, 16'h0000);
        end
      end
      default: begin
        $display("host: unknown mode %0d", MODE);
        count_errors(255);
      end
    endcase

    // Drain the reads in flight and count lost ones
    idle(3);
    count_errors(16 * (tail - head));
    done = 1'b1;
    $display("host %0s: %0d reads, %0d bit errors at %0t",
             MODE == PATTERN ? "pattern" : MODE == WAKE ? "wake" : MODE == POWER ? "power" : "flip",
             reads, bit_errors, $time);
  end

endmodule
