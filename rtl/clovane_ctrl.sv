// Clovane mode decode

module clovane_ctrl (
    input  logic       RSTN,      // active-low reset: forces power-down
    input  logic       PD,        // power-down
    input  logic       TM,        // test mode: LO held, IF on the test bus
    input  logic [1:0] TSEL,      // test select: [0] main pair, [1] auxiliary pair
    input  logic [2:0] CODE,      // linearisation code: auxiliary segments 1:2:4
    output logic       EN_BIAS,   // bias block on
    output logic       EN_MAIN,   // main pair's tail on
    output logic [2:0] EN_AUX,    // auxiliary segments' tails on
    output logic       EN_LOAD,   // IF followers and their sinks on
    output logic       EN_BLEED,  // load's PMOS bleeds on
    output logic       LO_RUN,    // LO buffer running, its input stage biased
    output logic       LO_HOLD_P, // LO phase P held high while the LO is not running
    output logic       TG,        // test bus transmission gates on
    output logic       TGB        // complement of TG
);

  logic on;      // reset released and not powered down
  logic normal;  // on, LO running
  logic test;    // on, LO held, test bus on
  logic main_on; // main pair's tail on in this mode
  logic aux_on;  // auxiliary segments follow CODE in this mode

  // Decode the modes combinationally: the mode pins are static, so there is no clock or state
  //
  //   mode        pins                    EN_BIAS EN_MAIN  EN_AUX              EN_LOAD EN_BLEED LO_RUN LO_HOLD_P TG
  //   reset       RSTN=0 (overrides all)  0       0        000                 0       0        0      0         0
  //   power-down  PD=1                    0       0        000                 0       0        0      0         0
  //   normal      TM=0                    1       1        CODE                1       1        1      0         0
  //   test        TM=1                    1       TSEL[0]  CODE & {3{TSEL[1]}} 1       TSEL[0]  0      1         1
  //   TGB = ~TG
  //
  // Gate every output by 'on', so that a low RSTN forces a known value on every output even when
  // the other pins are X (X & 0 = 0 in simulation).

  assign on      = RSTN & ~PD;
  assign normal  = on & ~TM;
  assign test    = on & TM;
  assign main_on = normal | (test & TSEL[0]);
  assign aux_on  = normal | (test & TSEL[1]);

  assign EN_BIAS   = on;
  assign EN_LOAD   = on;
  assign EN_MAIN   = main_on;
  // EN_BLEED follows the main tail: with the auxiliary pair swept alone, the bleeds would carry
  // all of R_L's current.
  assign EN_BLEED  = main_on;
  assign EN_AUX    = CODE & {3{aux_on}};
  assign LO_RUN    = normal;
  assign LO_HOLD_P = test;
  assign TG        = test;
  assign TGB       = ~test;

endmodule
