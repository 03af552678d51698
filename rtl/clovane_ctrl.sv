// Clovane mode decode

module clovane_ctrl (
    input  logic       RSTN,       // active-low reset: forces power-down
    input  logic       PD,         // power-down
    input  logic       TM,         // test mode: LO held, IF on the test bus
    input  logic [1:0] TSEL,       // test select: [0] main pair, [1] auxiliary pair
    input  logic [2:0] CODE,       // linearisation code: auxiliary segments 1:2:4
    input  logic [1:0] MODE,       // gain mode: 00 nominal, 01 low power, 10 low gain, 11 nominal
    output logic       EN_BIAS,    // bias block on
    output logic       EN_MAIN_A,  // main pair's half A tail on
    output logic       EN_MAIN_B,  // main pair's half B tail on
    output logic [2:0] EN_AUX,     // auxiliary segments' tails on
    output logic       AUX_HALF,   // auxiliary tails at half current
    output logic       EN_LOAD,    // IF followers and their sinks on
    output logic       EN_BLEED_A, // load's PMOS bleeds, half A, on
    output logic       EN_BLEED_B, // load's PMOS bleeds, half B, on
    output logic       EN_RB,      // load resistor R_B switched in
    output logic       EN_KEEP,    // load keepers on, with the main pair off
    output logic       LO_RUN,     // LO buffer running, its input stage biased
    output logic       LO_HOLD_P,  // LO phase P held high while the LO is not running
    output logic       TG,         // test bus transmission gates on
    output logic       TGB         // complement of TG
);

  logic on;      // reset released and not powered down
  logic normal;  // on, LO running
  logic test;    // on, LO held, test bus on
  logic main_on; // main pair's tail on in this mode
  logic aux_on;  // auxiliary segments follow CODE in this mode
  logic half;    // gain mode runs half A alone, auxiliary tails at half current
  logic low_gain; // gain mode 10: the load's drop is halved, so the bleeds stay off

  // Decode the modes combinationally: the mode pins are static, so there is no clock or state
  //
  //   state       pins                    EN_BIAS EN_MAIN_A EN_AUX              EN_LOAD LO_RUN LO_HOLD_P TG
  //   reset       RSTN=0 (overrides all)  0       0         000                 0       0      0         0
  //   power-down  PD=1                    0       0         000                 0       0      0         0
  //   normal      TM=0                    1       1         CODE                1       1      0         0
  //   test        TM=1                    1       TSEL[0]   CODE & {3{TSEL[1]}} 1       0      1         1
  //   TGB = ~TG, EN_KEEP = EN_LOAD & ~EN_MAIN_A
  //
  //   gain mode   MODE    EN_MAIN_B  EN_BLEED_A  AUX_HALF  EN_RB  (while on)
  //   nominal     00, 11  EN_MAIN_A  EN_MAIN_A   0         1
  //   low power   01      0          EN_MAIN_A   1         0
  //   low gain    10      0          0           1         1
  //   EN_BLEED_B = EN_MAIN_B
  //
  // Gate every output by 'on', so that a low RSTN forces a known value on every output even when
  // the other pins are X (X & 0 = 0 in simulation).

  assign on      = RSTN & ~PD;
  assign normal  = on & ~TM;
  assign test    = on & TM;
  assign main_on = normal | (test & TSEL[0]);
  assign aux_on  = normal | (test & TSEL[1]);
  assign half    = MODE[1] ^ MODE[0];
  assign low_gain = half & MODE[1];

  assign EN_BIAS    = on;
  assign EN_LOAD    = on;
  assign EN_MAIN_A  = main_on;
  assign EN_MAIN_B  = main_on & ~half;
  // The bleeds follow their half's tail: with the auxiliary pair swept alone, the bleeds would
  // carry all of R_L's current. In low gain the load's drop is halved, and the main sweep's high
  // side would take them into triode.
  assign EN_BLEED_A = main_on & ~low_gain;
  assign EN_BLEED_B = main_on & ~half;
  assign EN_KEEP    = on & ~main_on;
  assign EN_AUX     = CODE & {3{aux_on}};
  assign AUX_HALF   = on & half;
  assign EN_RB      = on & ~(~MODE[1] & MODE[0]);
  assign LO_RUN     = normal;
  assign LO_HOLD_P  = test;
  assign TG         = test;
  assign TGB        = ~test;

endmodule
