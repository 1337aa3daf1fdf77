probe include paths
.include $ROOT/build/devdcoc/probe.spice
X1 a 0 probecell
V1 a 0 1
.control
set num_threads=1
op
print i(V1)
echo "pwd"
shell pwd
.endc
.end
