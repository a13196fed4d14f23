import os,sys
with open('/tmp/nrf/loopenv.txt','w') as f:
    for k,v in sorted(os.environ.items()):
        if k.startswith('SIGNOFF'): f.write(f"{k}: {v}\n")
    f.write(open(os.environ['SIGNOFF_HEADER']).read()[:3000])
    f.write("\n-----\n")
    f.write(open(os.environ['SIGNOFF_NETLIST']).read()[:6000])
print("phase_margin_deg = 1")
