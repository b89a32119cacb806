# Pin box outside a short connector

A later version failed DRC with Pin.f_M2 (Metal2 must enclose its pin shape) on the VCZ, ZG and
ZS connectors (`signoff run signoff/output_array.toml`, drawn layout). Those three nets serve one
track each, so their connectors were only 0.5 um tall, while every port's pin box was drawn 1 um
tall. The pin box is now clipped to the connector's metal.
