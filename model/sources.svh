// Reference and carriers for the model's testbenches: 21 and 22 carrier cycles a 50 ns reference
// period, all rising together at time 0. Included inside a module that declares reference, car_lo
// and car_hi, with a 1 ps time unit.
  always begin
    reference = 1;
    #25000 reference = 0;
    #25000;
  end

  always begin
    car_lo = 1;
    #(1e12 / 420e6 / 2) car_lo = 0;
    #(1e12 / 420e6 / 2);
  end

  always begin
    car_hi = 1;
    #(1e12 / 440e6 / 2) car_hi = 0;
    #(1e12 / 440e6 / 2);
  end
