# lane: compared bits began inside the settling bits

The first typical lane run compared 136 bits error-free, but the first of them had been launched at bit 18, inside the 32 settling bits. The words were taken from the first ck2 window after 32 UI, and the script allowed for the demultiplexer's latency but not for the 380 ps from the bench source to the slicer input. The word windows now start after 32 UI plus the pulse response's peak delay plus eight clk periods, and the bench fails when the first compared bit was launched before bit 32.
