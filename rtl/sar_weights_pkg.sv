// development placeholder, nominal arithmetic only
package sar_weights_pkg;
  localparam logic [191:0] RESET_WEIGHTS = {
    16'd16333,  // W11 = 255.203
    16'd8166,  // W10 = 127.594
    16'd4083,  // W9 = 63.797
    16'd2042,  // W8 = 31.906
    16'd1021,  // W7 = 15.953
    16'd510,  // W6 = 7.969
    16'd503,  // W5 = 7.859
    16'd251,  // W4 = 3.922
    16'd126,  // W3 = 1.969
    16'd63,  // W2 = 0.984
    16'd31,  // W1 = 0.484
    16'd16  // W0 = 0.250
  };
endpackage
