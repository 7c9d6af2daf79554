import sys, math, itertools
sys.path.insert(0,'/work/main')
from multiprocessing import Pool
from rubiq.cbpf3 import Cbpf3, cbpf3_corners, predict_corner
from rubiq.fit import load_fit
corners={c.name:c for c in cbpf3_corners()}
K=["gin","g1","g2_1","g2_2","g2_3","cm1","cm2","cm3","gen1","gen2","gen3"]
def run(args):
    name,Ls,Lc,cf,f=args
    d=Cbpf3(dict(zip(K,f)),0.3,0.6,Ls,Lc,cf)
    fit=load_fit(f"/tmp/fit_cb_long/{name}.json")
    try:
        p=predict_corner(fit,d,corners[name],2e6,1e6,draws=0)
    except Exception as e:
        return f"{name} {Ls} {Lc} {cf} {f} ERR {e}"
    return (f"{name:7} Ls{Ls} Lc{Lc} cf{cf*1e12:.2f} {','.join(map(str,f[5:]))} {'ok ' if p.reached else 'NO '} vc {p.vddc:.3f} vq {p.vddq:.3f} "
            f"bw {p.bw/1e6:.3f} flat {p.flatness_db:.2f} gain {p.gain_db:.2f} P {p.power_mw:.3f} rad {p.cm_radius:.3f} T {p.damping_us[0]:.1f}/{p.damping_us[1]:.1f} {p.note[:50]}")
jobs=[]
for Ls,Lc,cf,ctl in [(4,6,1.35e-12,(12,9,12,10,9,10)),(4,6,1.35e-12,(13,10,13,11,10,11)),(4,8,1.35e-12,(16,13,16,14,13,14))]:
    for name in ("tt","ss_hot","ff_hot","ss_cold"):
      jobs.append((name,Ls,Lc,cf,(4,1,6,6,6)+ctl))
with Pool(6) as pool:
    for line in pool.imap(run,jobs): print(line, flush=True)
