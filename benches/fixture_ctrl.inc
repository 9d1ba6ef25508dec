* OCAB bench fixture: test-register outputs held at a fixed state

* Kit buffers drive the enable lines as the register's cells would, because the
* AC benches can't clock the register; their inputs come from 1 kOhm sources.
vctl_init c_init vss {vdd*ctl_init}
vctl_lp c_lp vss {vdd*ctl_lp}
vctl_bp c_bp vss {vdd*ctl_bp}
vctl_op c_op vss {vdd*ctl_op}
vctl_inj c_inj vss {vdd*ctl_inj}
vctl_in c_in vss {vdd*ctl_in}
rctl_init c_init b_init 1k
rctl_lp c_lp b_lp 1k
rctl_bp c_bp b_bp 1k
rctl_op c_op b_op 1k
rctl_inj c_inj b_inj 1k
rctl_in c_in b_in 1k
xbuf_init init b_init vdd vss sg13g2_buf_1
xbuf_lp en_lp b_lp vdd vss sg13g2_buf_1
xbuf_bp en_bp b_bp vdd vss sg13g2_buf_1
xbuf_op en_op b_op vdd vss sg13g2_buf_1
xbuf_inj en_inj b_inj vdd vss sg13g2_buf_1
xbuf_in en_in b_in vdd vss sg13g2_buf_1
