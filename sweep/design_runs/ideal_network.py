# ---------------------------------------------------------------------------
# ideal_network.py   ideal-switch runs of the output network, outside CI
# ---------------------------------------------------------------------------
# Design runs: the switches or the drive are ideal, so no figure from here
# signs anything off. Usage: python3 sweep/design_runs/ideal_network.py BASE_JSON SWEEP_JSON [JOBS]
import subprocess, sys, os, numpy as np, itertools, json
from concurrent.futures import ThreadPoolExecutor
sys.path.insert(0,os.getcwd())
from lastune import measure
F0=2.44e9; PER=1/F0
RUNS=os.path.join('build','design_runs','ideal_network')
def deck(p):
    L1=p['L1']; n=p['n']; L2=L1/n**2; Q=15; w=2*np.pi*F0
    lc=p['Lch']; cd=p['Cd']; ron=p['ron']; vdd=p['vdd']; k=p['k']; cs=p['Cs']; cw=p.get('Cw',25e-15)
    ls=p.get('ls',1.0)
    net=f"""ideal network
vsup sup 0 {vdd}
lch1 sup a1 {lc*ls}
rch1 a1 dp {w*lc*ls/Q}
lch2 sup a2 {lc*ls}
rch2 a2 dn {w*lc*ls/Q}
s1 dp 0 cp 0 swm
s2 dn 0 cn 0 swm
.model swm sw vt=0.5 vh=0 ron={ron} roff=1e7
vcp cp 0 pulse(0 1 0 5p 5p {PER/2-5e-12} {PER})
vcn cn 0 pulse(1 0 0 5p 5p {PER/2-5e-12} {PER})
cdp dp 0 {cd}
cdn dn 0 {cd}
"""
    if p['bal']=='xfmr':
        net+=f"""lp1 dp pm {L1*ls}
rp1 pm dn {w*L1*ls/Q}
ls1 s1 sm {L2*ls}
rs1 sm 0 {w*L2*ls/Q}
kx lp1 ls1 {k}
cser s1 out {cs}
cw1 dp s1 {cw}
cw2 dn 0 {cw}
"""
    else:  # lattice plus tank, as first cut
        net+=f"""lt dp tm {6.5e-9*ls}
rt tm dn {w*6.5e-9*ls/Q}
ca dp 0 0.65p
la dp li {6.52e-9*ls}
rla li ri {w*6.52e-9*ls/Q}
cb ri dn 0.65p
lb dn mb {6.95e-9*ls}
rlb mb mb2 {w*6.95e-9*ls/Q}
cbl mb2 0 9.6p
cblo ri out 4.9p
"""
    net+=f"""vsen out ld 0
rload ld 0 50
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 80n 60n 1p
wrdata out.dat i(vsen) i(vsup) v(dp) v(cp)
.endc
.end
"""
    return net
def run(p):
    d=os.path.join(RUNS,'r_'+'_'.join(f"{k}{v}" for k,v in sorted(p.items())))
    d=d.replace('e-','m')[:200]
    os.makedirs(d,exist_ok=True)
    open(d+'/run.sp','w').write(deck(p))
    subprocess.run(['ngspice','-b','run.sp'],cwd=d,stdout=subprocess.DEVNULL,stderr=subprocess.DEVNULL)
    data=measure.read_wrdata(d+'/out.dat')
    t=data['time']
    il=data.get('i(vsen)',data.get('vsen#branch'))
    isup=data.get('i(vsup)',data.get('vsup#branch'))
    pout=measure.pout_w(t,il,F0,40,50); pdc=p['vdd']*measure.mean(t,-isup,F0,40)
    v=data['v(dp)']; c=data['v(cp)']
    st=t[-1]-40*PER; ins=t>=st
    # drain at turn-on: cp rising through 0.5
    idx=np.flatnonzero((c[:-1]<0.5)&(c[1:]>=0.5)&(t[1:]>st))
    von=np.mean(v[idx]) if len(idx) else float('nan')
    return dict(p, pout_dbm=10*np.log10(pout/1e-3), pdc_mw=pdc*1e3, eff=100*pout/pdc, von=von, vpk=v[ins].max())
if __name__=='__main__':
    base=dict(json.loads(sys.argv[1]))
    sweeps=json.loads(sys.argv[2])
    keys=list(sweeps)
    ps=[dict(base, **dict(zip(keys,vals))) for vals in itertools.product(*sweeps.values())]
    with ThreadPoolExecutor(2) as ex:
        for r in ex.map(run,ps):
            print(' '.join(f"{k}={r[k]:.4g}" if isinstance(r[k],float) else f"{k}={r[k]}" for k in keys+['pout_dbm','pdc_mw','eff','von','vpk']))
