// Serial code register and channel trims of the four-channel KAZDEL macro.
`timescale 1ns / 1ps

module kazdel_ctrl #(
  parameter int TRIM_BITS = 6
) (
  input  logic                   rst_n,
  input  logic                   sclk,
  input  logic                   sdi,
  input  logic                   load,
  output logic                   sdo,
  input  logic                   trig,   // fifth receiver's output; falling edge active
  output logic [15:0]            code,   // channel k on code[4k+3:4k], bit 3 the MSB
  output logic [4*TRIM_BITS-1:0] trim    // channel k on trim[TRIM_BITS*(k+1)-1:TRIM_BITS*k]
);

  localparam int TRIM_WIDTH = 4 * TRIM_BITS;
  localparam int PAYLOAD = (TRIM_WIDTH > 16) ? TRIM_WIDTH : 16;
  localparam int WORD = PAYLOAD + 1;
  localparam logic [TRIM_BITS-1:0] TRIM_MID = 1 << (TRIM_BITS - 1);

  // RESET SYNCHRONISERS
  logic [1:0] sclk_reset;
  logic [1:0] trig_reset;
  logic       sclk_rst_n;
  logic       trig_rst_n;

  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) sclk_reset <= '0;
    else        sclk_reset <= {sclk_reset[0], 1'b1};

  always_ff @(negedge trig or negedge rst_n)
    if (!rst_n) trig_reset <= '0;
    else        trig_reset <= {trig_reset[0], 1'b1};

  assign sclk_rst_n = sclk_reset[1];
  assign trig_rst_n = trig_reset[1];

  // SERIAL DOMAIN
  logic [WORD-1:0] shift;
  logic [15:0]     hold;
  logic            flag;
  logic [1:0]      ack_sync;
  logic            ack;
  logic            busy;
  logic            readback;

  assign busy     = flag ^ ack_sync[1];
  assign readback = shift[WORD-1];

  // A load is refused while the previous word is still on its way to the codes, so the
  // trigger domain never copies a holding register that is changing.
  always_ff @(posedge sclk or negedge sclk_rst_n)
    if (!sclk_rst_n) begin
      shift <= '0;
      hold  <= '0;
      flag  <= 1'b0;
    end else if (load) begin
      if (readback) begin
        shift <= {1'b1, PAYLOAD'(trim)};
      end else if (!busy) begin
        hold <= shift[15:0];
        flag <= ~flag;
      end
    end else begin
      shift <= {shift[WORD-2:0], sdi};
    end

  always_ff @(posedge sclk or negedge sclk_rst_n)
    if (!sclk_rst_n) ack_sync <= '0;
    else             ack_sync <= {ack_sync[0], ack};

  // While load is high the shift register stands still and sdo shows busy.
  assign sdo = load ? busy : shift[WORD-1];

  // TRIGGER DOMAIN
  logic [1:0] flag_sync;

  always_ff @(negedge trig or negedge trig_rst_n)
    if (!trig_rst_n) begin
      flag_sync <= '0;
      ack       <= 1'b0;
      code      <= '0;
    end else begin
      flag_sync <= {flag_sync[0], flag};
      ack       <= flag_sync[1];
      if (flag_sync[1] != ack) code <= hold;
    end

  // Only the reset writes the trims until the calibration is built.
  always_ff @(negedge trig or negedge rst_n)
    if (!rst_n) trim <= {4{TRIM_MID}};
    else        trim <= trim;

endmodule
