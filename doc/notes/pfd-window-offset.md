# Lock window centred off zero

The first lock window was not centred on zero offset: inwin was low at a div lead of 40 ps and high at a div lag of 75 ps. The ref buffer of the window path also drove the capture delay and the tracking pulse, so ref reached the window arbiters later than div.

The capture delay and the tracking pulse now have their own ref buffer (xbufr4), with a matching unused buffer on div (xbufd4). Each window arbiter input now sees the same cells and loads as its partner.
