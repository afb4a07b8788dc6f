# DOSE package index

package ifneeded dose::table 0.1 [list source [file join $dir table.tcl]]
package ifneeded dose::cdl 0.1 [list source [file join $dir cdl.tcl]]
package ifneeded dose::verilog 0.1 [list source [file join $dir verilog.tcl]]
