# Start-up pull-up outside the model at the slow corner

The bias start-up branch first used a pfet W=0.42 L=20 as a weak pull-up. At the slow corner the kit's model for that size failed its parameter check (`Fatal: Pclm = -0.00102272 is not positive` for the bin of xms2), and every run at that corner stopped before the operating point. The pull-up is now W=0.42 L=8, which passes at all three corners and still draws only a few microamperes.
