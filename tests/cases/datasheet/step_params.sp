* step deck parameters of a sign-off run
.param vdd=1.8
.param cload=0.5p
.param fclk=50meg
.param cload         = 0.5p
.param fclk          = 50meg
.param vdd           = 1.8
.param vcm           = 0.9
.param settle_window = 25n
.param settle_band   = 1m
.param tgap          = 0.5n
.param tedge         = 0.1n
.param tearly        = 0.2n
.param tfinal        = {2*settle_window}
.param treference    = 40n
.param tramp         = 5n
.param tph           = {0.5/fclk-tgap}
.param t0 = 0
.param e0 = {t0 + treference}
.param t1 = {e0 + tgap}
.param e1 = {t1 + tph}
.param t2 = {e1 + tgap}
.param e2 = {t2 + tph}
.param t3 = {e2 + tgap}
.param e3 = {t3 + tph}
.param t4 = {e3 + tgap}
.param e4 = {t4 + tph}
.param t5 = {e4 + tgap}
.param e5 = {t5 + tfinal}
.param t6 = {e5 + tgap}
.param e6 = {t6 + tph}
.param t7 = {e6 + tgap}
.param e7 = {t7 + tph}
.param t8 = {e7 + tgap}
.param e8 = {t8 + tph}
.param t9 = {e8 + tgap}
.param e9 = {t9 + tfinal}
.param tstop = {e9 + tgap}
.param vdd=1.8
.param cload=0.5p
.param fclk=50meg
