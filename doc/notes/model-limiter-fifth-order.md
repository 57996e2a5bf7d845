# Fifth-order term of the model's limiter

The first limiter with a separate cubic term put a tanh on a share of the swing, soft vsoft tanh(v/vsoft), in front of the clip. On the model bench's sweep of the extracted core at tt no soft share and vsoft gave both the P1dB of -17.3 dBm and the IP3 of -11.6 dBm that the sweep's cubic term implies. The transistors' gain loss grows in proportion to the power up to -24 dBm and then more slowly, and a tanh that bends that early also brings a fifth-order term of the opposite sign, which cancels much of the IM3 of two tones whose peaks reach -24 dBm. With the shape fitted to the single-tone sweep alone, the model read -10.4 dBm at -30 dBm a tone and -12.3 dBm at -35 dBm, 2 dB apart, where the transistors read -11.4 and -12.0 dBm.

The loss is now soft x / (1 + x^3)^(1/3) with x = (v/vsoft)^2, which has no fifth- or seventh-order term, so it stays cubic until v nears vsoft and then levels off quickly. On the same sweep the model as now fitted reads -12.7 and -11.6 dBm at -35 and -30 dBm a tone (`make model-sweeps`).
