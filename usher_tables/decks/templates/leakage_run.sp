* {{label}}
{{alterparams}}
reset
op
echo "USHER {{label}} current=$&i(VVDD) {{levels}}"
