# Preset released with the last band of the search

In the first version the band search set its chosen band and released preset on the same clock edge. When the choice was the band above the last trial, the band moved to a faster one at the moment preset fell, which the logic bench reports as a step to a faster band without preset (acquire_timeout and bad_n_write cases). The search now keeps preset on for 16 more cycles after it sets the chosen band, and acquire starts after that.
