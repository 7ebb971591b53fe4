* ----------------------------------------------------------------------
* chain_stage.sp    Delay and output slew of one stage
* ----------------------------------------------------------------------
  echo "kwstage ${NUMBER} ${INSTANCE}"
  meas tran kw_d_${NUMBER} trig v(${FROM}) val=${VMID} cross=1 targ v(${TO}) val=${VMID} cross=1
  meas tran kw_s_${NUMBER} trig v(${TO}) val=${VSLEW_LOW} cross=1 targ v(${TO}) val=${VSLEW_HIGH} cross=1
  let kw_v0_${NUMBER} = v(${TO})[0]
  let kw_vend_${NUMBER} = v(${TO})[length(v(${TO})) - 1]
