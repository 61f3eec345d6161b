* newton_current_pair.inc
*------------------------------------------------------------
* saves the clamped nets of XCMPH and XCMPL for newton_current.ngs
*------------------------------------------------------------
.control
set newton_nodes = ( tail left right stage2 trim0 trim1 trim2 trim3 t0b t1b t2b t3b disable ready ready_b armed hold stack stack2 )
set newton_cmps = ( xcmph. xcmpl. )
set newton_nets = ( icmph icmpl outh outl )
foreach cmp $newton_cmps
  foreach node $newton_nodes
    save v($cmp$node)
  end
end
foreach net $newton_nets
  save v($net)
end
.endc
