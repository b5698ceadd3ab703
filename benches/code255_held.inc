* code 255 held on every decoded line, latches transparent (CLK low, RST_N high)

VDHIGH DHIGH 0 {vdd}
RD0 DHIGH D0 1k
RD1 DHIGH D1 1k
RD2 DHIGH D2 1k
RD3 DHIGH D3 1k
RD4 DHIGH D4 1k
RD5 DHIGH D5 1k
RD6 DHIGH D6 1k
RD7 DHIGH D7 1k
RD8 DHIGH D8 1k
RD9 DHIGH D9 1k
RD10 DHIGH D10 1k
RD11 DHIGH D11 1k
RD12 DHIGH D12 1k
RD13 DHIGH D13 1k
RD14 DHIGH D14 1k
RD15 DHIGH D15 1k
RD16 DHIGH D16 1k
RD17 DHIGH D17 1k
RD18 DHIGH D18 1k
VCLK CLKIN 0 0
RCLK CLKIN CLK 1k
VRST RSTIN 0 {vdd}
RRST RSTIN RST_N 1k
