# Model steps that ended with their table

Two faults of the first model came from a step table's end. The short profile's far pad was the near pad's changes convolved with the far-end step table, and a change more than 4.1 ns old dropped out instead of holding the table's last value, so a PRBS far pad fell to -0.68 V. The convolution now uses the table's impulse and sums it, which holds the step's last value. The long profile's amplitude was the high level over the settled level of a table made for the code's own impedance, so a weak code launched the same eye as code 32 (123 mV against 128 mV at pu code 4). The amplitude now divides by the settled level of the impedance that the table was made for, which its first line gives, and a test checks that code 4 halves the eye or more.
