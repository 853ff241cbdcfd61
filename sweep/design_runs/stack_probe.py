# ---------------------------------------------------------------------------
# stack_probe.py   kit stack, ideal drive and cascode gate, outside CI
# ---------------------------------------------------------------------------
# Design runs: the switches or the drive are ideal, so no figure from here
# signs anything off. Usage: python3 sweep/design_runs/stack_probe.py BASE_JSON SWEEP_JSON [JOBS]
import subprocess, sys, os, numpy as np, itertools, json, hashlib
from concurrent.futures import ThreadPoolExecutor
sys.path.insert(0,os.getcwd())
sys.path.insert(0,os.path.dirname(os.path.abspath(__file__)))
from lastune import measure
from kit import CORNERS, models, run_folder
F0=2.44e9; PER=1/F0
RUNS=os.path.join('build','design_runs','stack_probe')
def header(c):
    vdd,ls=CORNERS[c][1],CORNERS[c][5]
    return f"""* probe
{models(c)}
.option method=gear reltol=1e-4
""", vdd, ls
NET="""
.subckt xfmr dp dn out vss l1=6.5n n=1.6 k=0.75 cs=1.5p
lp1 dp pm {l1*lspread}
rp1 pm dn {2*3.14159*2.44e9*l1*lspread/15}
ls1 s1 sm {l1/(n*n)*lspread}
rs1 sm vss {2*3.14159*2.44e9*l1/(n*n)*lspread/15}
kx lp1 ls1 {k}
cw1 dp s1 40f
cw2 dn vss 40f
xcs s1 out cap_cmim w={sqrt(cs/1.5e-15)*1u} l={sqrt(cs/1.5e-15)*1u}
.ends
.subckt choke a b l=6n
l1 a m {l*lspread}
r1 m b {2*3.14159*2.44e9*l*lspread/15}
.ends
"""
def stack(p, side):
    w1=p['w1']; w2=p['w2']; ng1=p.get('ng1',int(w1/5)); ng2=p.get('ng2',int(w2/10))
    g='g'+side; d='d'+side; m='m'+side
    well=p.get('well',1)
    s=f"""xsw{side} {m}s {g} 0 0 sg13_lv_nmos w={w1}u l=0.13u ng={ng1}
vis{side} {m} {m}s 0
xca{side} {d}c vg{side} {m} {m} sg13_hv_nmos w={w2}u l=0.45u ng={ng2}
vic{side} {d} {d}c 0
"""
    if well: s+=f"xiso{side} {m} vnw 0 isolbox w={w2/8}u l=16u\n"
    s+=f"cx{side} {d} 0 {p['cx']}\n"
    a=p.get('alpha',0)
    if a:
        cg=3e-12; cc=a*cg/(1-a)
        s+=f"vg{side} vs{side} 0 {p['vg']}\nrbias{side} vs{side} vg{side} 20k\ncg{side} vg{side} 0 {cg}\ncc{side} {d} vg{side} {cc}\n"
    else:
        s+=f"vg{side} vg{side} 0 {p['vg']}\n"
    return s
def deck(p):
    h,vdd,ls=header(p['corner'])
    tr=p.get('tr',30e-12)
    s=h+NET+f"""
vsup sup 0 {vdd}
vnw vnw 0 {vdd+1}
xchp sup dp choke l={p.get('lch',6e-9)}
xchn sup dn choke l={p.get('lch',6e-9)}
vcp gsp 0 pulse(0 {vdd} 0 {tr} {tr} {PER/2-tr} {PER})
vcn gsn 0 pulse({vdd} 0 0 {tr} {tr} {PER/2-tr} {PER})
rgp gsp gp 2
rgn gsn gn 2
{stack(p,'p')}{stack(p,'n')}
xbal dp dn out 0 xfmr l1={p.get('l1',6.5e-9)} n={p.get('n',1.6)}
vsen out ld 0
rload ld 0 50
.control
set wr_singlescale
set wr_vecnames
tran 1p {p.get('tstop',60)}n {p.get('tstop',60)-20}n 1p
wrdata out.dat i(vsen) i(vsup) v(dp) v(gp) v(mp) i(vgp) i(vicp) i(visp) v(dn)
.endc
.end
"""
    return s
def run(p):
    d=os.path.join(RUNS,'r_'+hashlib.md5(json.dumps(p,sort_keys=True).encode()).hexdigest()[:10])
    run_folder(d)
    open(d+'/run.sp','w').write(deck(p))
    open(d+'/params.json','w').write(json.dumps(p))
    if not os.path.exists(d+'/out.dat'):
        subprocess.run(['ngspice','-b','run.sp'],cwd=d,stdout=open(d+'/log','w'),stderr=subprocess.STDOUT)
    try:
        data=measure.read_wrdata(d+'/out.dat')
    except Exception as e:
        return dict(p,err=str(e)[:60])
    t=data['time']; g=lambda n:data.get(f'i({n})',data.get(f'{n}#branch'))
    _,vdd,_=header(p['corner'])
    pout=measure.pout_w(t,g('vsen'),F0,40,50); pdc=vdd*measure.mean(t,-g('vsup'),F0,40)
    v=data['v(dp)']; c=data['v(gp)']; mid=data['v(mp)']
    st=t[-1]-40*PER; ins=t>=st
    idx=np.flatnonzero((c[:-1]<vdd/2)&(c[1:]>=vdd/2)&(t[1:]>st))
    von=np.mean(v[idx]) if len(idx) else float('nan')
    icas=g('vicp'); isw=g('visp')
    pst=2e3*measure.mean(t,v*icas,F0,40); plv=2e3*measure.mean(t,mid*isw,F0,40)
    return dict(p, pst=pst, plv=plv, pout=10*np.log10(pout/1e-3), pdc=pdc*1e3, eff=100*pout/pdc, von=von, vpk=v[ins].max(), mid=mid[ins].max(), d=d)
if __name__=='__main__':
    base=json.loads(sys.argv[1]); sweeps=json.loads(sys.argv[2]); jobs=int(sys.argv[3]) if len(sys.argv)>3 else 2
    keys=list(sweeps)
    ps=[dict(base, **dict(zip(keys,vals))) for vals in itertools.product(*sweeps.values())]
    with ThreadPoolExecutor(jobs) as ex:
        for r in ex.map(run,ps):
            if 'err' in r: print(keys, [r[k] for k in keys], 'ERR', r['err'], flush=True); continue
            print(' '.join(f"{k}={r[k]:.4g}" if isinstance(r[k],float) else f"{k}={r[k]}" for k in keys+['pout','pdc','eff','pst','plv','von','vpk','mid','d']), flush=True)
