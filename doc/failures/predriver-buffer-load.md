# Group skew after the slew stage grew

When the slew stages were made two to three times wider, the inverters ahead of them kept their old sizes. The predriver bench (`signoff sim signoff/led_driver.toml predriver --corner tt,slow,fast`) then gave 74 ps of skew between the groups at the fast corner, 95 ps at tt and 128 ps at the slow corner, because the small groups' buffers now drove a larger share of their load. Those inverters are now 2.4 times wider in every group, the pmos of group 1's slew stage is 5% wider and that of group 3 about 4% narrower, and the nmos of group 1 6% wider, which brought the skew to 19 ps at the fast corner, 20 ps at tt and 36 ps at the slow corner.
