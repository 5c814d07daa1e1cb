library ("kitcompare_cells") {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell ("sg13g2_buf_1") {
    area : 5.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("X") {
      direction : "output";
      function : "A";
    }
  }
  cell ("sg13g2_buf_4") {
    area : 9.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.003;
    }
    pin ("X") {
      direction : "output";
      function : "A";
    }
  }
  cell ("sg13g2_inv_1") {
    area : 3.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
    }
  }
  cell ("sg13g2_xor2_1") {
    area : 11.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.003;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.003;
    }
    pin ("X") {
      direction : "output";
      function : "(A^B)";
    }
  }
  cell ("sg13g2_nand2_1") {
    area : 4.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
    }
  }
  cell ("sg13g2_dfrbpq_1") {
    area : 50.0;
    ff ("IQ","IQN") {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.0028;
      clock : "true";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0015;
    }
    pin ("RESET_B") {
      direction : "input";
      capacitance : 0.005;
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
  }
  cell ("sg13g2_tiehi") {
    area : 6.0;
    pin ("L_HI") {
      direction : "output";
      function : "1";
    }
  }
  cell ("sg13g2_antennanp") {
    area : 2.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.0006;
    }
  }
}
