# Last word of a read burst stayed in des4to8

des4to8 registered each word on the rph1 edge that completed it, and rx_fifo wrote the registered word on a later rph1. The strobe stops with the burst, so the burst's second word was never written, and with the model's strobe (no edge after the last data edge) no read burst could deliver both words.

The word now leaves des4to8 as a function of the decisions already held and of q3 and q2, which have settled before rph1, and rx_fifo writes it on the edge that completes it. The stand-in and bench logic deliver both words of every burst.
