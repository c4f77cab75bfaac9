# pi: strobe mux slowed the end phase net

The update strobe was first taken through its own 4:1 mux from the same input buffers that feed the phase-net muxes. The strobe mux always selects the quadrant's end phase, so that buffer carried one more driver input than the others, and the end net ran 4.5 to 6.4 ps late at tt (E' to O' 35.8 ps instead of 31.25 ps). The window in which all three phase nets agree, where the unit selects may change, shrank from about 31 ps to 23 to 27 ps. The strobe mux now has its own four input buffers, so every bench phase drives two equal inverters at every code.
