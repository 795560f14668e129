* {{label}}
{{alters}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{measures}}
echo "USHER {{label}} {{echoes}}"
destroy all
