* newton_current.inc
*------------------------------------------------------------
* saves the clamped nets of the macro X1 for newton_current.ngs
*------------------------------------------------------------
* Included after newton_channel.inc by transient decks, which
* source benches/newton_current.ngs after the run.
.control
set newton_nodes = ( tail left right stage2 trim0 trim1 trim2 trim3 t0b t1b t2b t3b disable ready ready_b armed hold stack stack2 )
set newton_cmps = ( x1.xcmph. x1.xcmpl. )
set newton_nets = ( x1.icmph x1.icmpl outh outl outh_b outl_b )
foreach cmp $newton_cmps
  foreach node $newton_nodes
    save v($cmp$node)
  end
end
foreach net $newton_nets
  save v($net)
end
.endc
